alterparam ramp=@RAMP@
alterparam load=@LOAD@
alterparam start=0
alterparam end=@VDD@
let @P@_stop = @TSTOP@
let @P@_tries = 0
while @P@_tries < @TRIES@
  let @P@_end = @P@_stop + 2 * @TMAX@
  reset
  tran @TMAX@ $&@P@_end 0 @TMAX@
  meas tran @P@_settle_@FIRST@ find v(@OUTPUT@) at=$&@P@_stop
  let @P@_off = abs(@P@_settle_@FIRST@ - @FIRST_RAIL@)
  if @P@_off <= @SETTLED@
    break
  end
  let @P@_stop = @P@_stop * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_delay_@FIRST@ trig v(@RELATED@) val=@IN_RISE_V@ rise=1 targ v(@OUTPUT@) val=@OUT_FIRST_V@ @FIRST@=1
meas tran @P@_slew_@FIRST@ trig v(@OUTPUT@) val=@FIRST_FROM_V@ @FIRST@=1 targ v(@OUTPUT@) val=@FIRST_TO_V@ @FIRST@=1
print @P@_delay_@FIRST@
print @P@_slew_@FIRST@
print @P@_settle_@FIRST@
destroy all
alterparam start=@VDD@
alterparam end=0
let @P@_stop = @TSTOP@
let @P@_tries = 0
while @P@_tries < @TRIES@
  let @P@_end = @P@_stop + 2 * @TMAX@
  reset
  tran @TMAX@ $&@P@_end 0 @TMAX@
  meas tran @P@_settle_@SECOND@ find v(@OUTPUT@) at=$&@P@_stop
  let @P@_off = abs(@P@_settle_@SECOND@ - @SECOND_RAIL@)
  if @P@_off <= @SETTLED@
    break
  end
  let @P@_stop = @P@_stop * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_delay_@SECOND@ trig v(@RELATED@) val=@IN_FALL_V@ fall=1 targ v(@OUTPUT@) val=@OUT_SECOND_V@ @SECOND@=1
meas tran @P@_slew_@SECOND@ trig v(@OUTPUT@) val=@SECOND_FROM_V@ @SECOND@=1 targ v(@OUTPUT@) val=@SECOND_TO_V@ @SECOND@=1
print @P@_delay_@SECOND@
print @P@_slew_@SECOND@
print @P@_settle_@SECOND@
destroy all
