@RISE_LEVELS@
tran @TMAX@ @TEND@ 0 @TMAX@
meas tran @P@_charge_rise integ i(v_@PIN@) from=0 to=@TSTOP@
print @P@_charge_rise
destroy all
@FALL_LEVELS@
tran @TMAX@ @TEND@ 0 @TMAX@
meas tran @P@_charge_fall integ i(v_@PIN@) from=0 to=@TSTOP@
print @P@_charge_fall
destroy all
