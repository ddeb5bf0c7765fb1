@RISE_LEVELS@
tran @TMAX@ @RISE_END@ 0 @TMAX@
meas tran @P@_charge_rise integ i(v_@PIN@) from=0 to=@RISE_AT@
print @P@_charge_rise
destroy all
@FALL_LEVELS@
tran @TMAX@ @FALL_END@ 0 @TMAX@
meas tran @P@_charge_fall integ i(v_@PIN@) from=0 to=@FALL_AT@
print @P@_charge_fall
destroy all
