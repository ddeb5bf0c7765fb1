alter cload @LOAD@
alter @vin[pwl] = [ 0 @START_V@ @TSTART@ @START_V@ @RAMP_END@ @END_V@ ]
let @P@_band = 0
let @P@_low = 0
@STEP@
let @P@_end = @TEND@
let @P@_tries = 0
op
let @P@_band = abs(@REST@ * i(vhold))
let @P@_low = -@P@_band
stop when v(@RELATED@) @RAMP_DONE@ when i(vhold) gt $&@P@_low when i(vhold) lt $&@P@_band
while @P@_tries < @TRIES@
  tran $&@P@_step $&@P@_end 0 $&@P@_step
  let @P@_rest = i(vhold)[length(i(vhold)) - 1]
  let @P@_left = abs(@P@_rest) - @P@_band
  if @P@_left <= 0
    break
  end
  let @P@_end = @P@_end * @GROWTH@
  let @P@_tries = @P@_tries + 1
end
meas tran @P@_enabled find i(vhold) at=@TSTART@
let @P@_target = @FRACTION@ * @P@_enabled
meas tran @P@_delay_@EDGE@ trig v(@RELATED@) val=@IN_V@ @IN_EDGE@=1 targ i(vhold) val=$&@P@_target cross=LAST
print @P@_enabled
print @P@_delay_@EDGE@
print @P@_rest
delete all
destroy all
