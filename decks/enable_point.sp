alterparam ramp=@RAMP@
alterparam load=@LOAD@
let @P@_stop = @TSTOP@
let @P@_tries = 0
while @P@_tries < @TRIES@
  let @P@_end = @P@_stop + 2 * @TMAX@
  reset
  tran @TMAX@ $&@P@_end 0 @TMAX@
  meas tran @P@_settle_@EDGE@ find v(@OUTPUT@) at=$&@P@_stop
  let @P@_off = abs(@P@_settle_@EDGE@ - @RAIL@)
  if @P@_off <= @SETTLED@
    break
  end
  let @P@_stop = @P@_stop * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_delay_@EDGE@ trig v(@RELATED@) val=@IN_V@ @IN_EDGE@=1 targ v(@OUTPUT@) val=@OUT_V@ @EDGE@=1
meas tran @P@_slew_@EDGE@ trig v(@OUTPUT@) val=@FROM_V@ @EDGE@=1 targ v(@OUTPUT@) val=@TO_V@ @EDGE@=1
print @P@_delay_@EDGE@
print @P@_slew_@EDGE@
print @P@_settle_@EDGE@
destroy all
