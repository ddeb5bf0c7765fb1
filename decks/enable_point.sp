alter cload @LOAD@
alter @vin[pwl] = [ 0 @START_V@ @TSTART@ @START_V@ @RAMP_END@ @END_V@ ]
@BUS@
stop when v(@RELATED@) @INPUT_PASSED@ when v(@OUTPUT@) @BAND@
@STEP@
let @P@_end = @TEND@
let @P@_tries = 0
while @P@_tries < @TRIES@
  tran $&@P@_step $&@P@_end 0 $&@P@_step
  let @P@_settle_@EDGE@ = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  let @P@_off = abs(@P@_settle_@EDGE@ - @RAIL@)
  if @P@_off <= @SETTLED@
    break
  end
  let @P@_end = @P@_end * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_delay_@EDGE@ trig v(@RELATED@) val=@IN_V@ @IN_EDGE@=1 targ v(@OUTPUT@) val=@OUT_V@ @EDGE@=1
meas tran @P@_slew_@EDGE@ trig v(@OUTPUT@) val=@FROM_V@ @EDGE@=1 targ v(@OUTPUT@) val=@TO_V@ @EDGE@=1
@KEEP@
print @P@_delay_@EDGE@
print @P@_slew_@EDGE@
print @P@_settle_@EDGE@
delete all
destroy all
