alterparam ramp=@RAMP@
alterparam load=@LOAD@
reset
tran @TMAX@ @TEND@ 0 @TMAX@
meas tran @P@_enabled find i(vhold) at=@TSTART@
let @P@_target = @FRACTION@ * @P@_enabled
meas tran @P@_delay_@EDGE@ trig v(@RELATED@) val=@IN_V@ @IN_EDGE@=1 targ i(vhold) val=$&@P@_target cross=LAST
print @P@_enabled
print @P@_delay_@EDGE@
destroy all
