alter cload @LOAD@
alter @vin[pwl] = [ 0 0 @TSTART@ 0 @RAMP_END@ @VDD@ ]
stop when v(@RELATED@) @RISE_PASSED@ when v(@OUTPUT@) @FIRST_BAND@
@FIRST_STEP@
let @P@_end = @FIRST_TEND@
let @P@_tries = 0
while @P@_tries < @TRIES@
  tran $&@P@_step $&@P@_end 0 $&@P@_step
  let @P@_settle_@FIRST@ = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  let @P@_off = abs(@P@_settle_@FIRST@ - @FIRST_RAIL@)
  if @P@_off <= @SETTLED@
    break
  end
  let @P@_end = @P@_end * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_delay_@FIRST@ trig v(@RELATED@) val=@IN_RISE_V@ rise=1 targ v(@OUTPUT@) val=@OUT_FIRST_V@ @FIRST@=1
meas tran @P@_slew_@FIRST@ trig v(@OUTPUT@) val=@FIRST_FROM_V@ @FIRST@=1 targ v(@OUTPUT@) val=@FIRST_TO_V@ @FIRST@=1
@FIRST_KEEP@
print @P@_delay_@FIRST@
print @P@_slew_@FIRST@
print @P@_settle_@FIRST@
delete all
destroy all
alter @vin[pwl] = [ 0 @VDD@ @TSTART@ @VDD@ @RAMP_END@ 0 ]
stop when v(@RELATED@) @FALL_PASSED@ when v(@OUTPUT@) @SECOND_BAND@
@SECOND_STEP@
let @P@_end = @SECOND_TEND@
let @P@_tries = 0
while @P@_tries < @TRIES@
  tran $&@P@_step $&@P@_end 0 $&@P@_step
  let @P@_settle_@SECOND@ = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  let @P@_off = abs(@P@_settle_@SECOND@ - @SECOND_RAIL@)
  if @P@_off <= @SETTLED@
    break
  end
  let @P@_end = @P@_end * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_delay_@SECOND@ trig v(@RELATED@) val=@IN_FALL_V@ fall=1 targ v(@OUTPUT@) val=@OUT_SECOND_V@ @SECOND@=1
meas tran @P@_slew_@SECOND@ trig v(@OUTPUT@) val=@SECOND_FROM_V@ @SECOND@=1 targ v(@OUTPUT@) val=@SECOND_TO_V@ @SECOND@=1
@SECOND_KEEP@
print @P@_delay_@SECOND@
print @P@_slew_@SECOND@
print @P@_settle_@SECOND@
delete all
destroy all
