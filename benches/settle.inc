* Run of the whole circuit to its steady state, shared by the pump bench and the model's whole-circuit deck.
* Both wake the pump from power-down at 50 ns. The run goes to 6 us, then on 1 us at a time until the mean of VOUT
* over the last 1 us lies within 1 mV of the mean over the 1 us before it, and to 20 us at most. On the clean-clone
* run of commit 15141d6, which ran every point to 20 us, that rule stops between 8 and 13 us (13 us at ss_cold and
* 0.9 V), with VOUT within 1.6 mV of its 20 us mean. The pump measurement then checks its own 5 mV over its last
* whole periods.
* Each resume first deletes the stops before it, because a 'stop when time' that has passed stays true and would halt
* the run again at its next point.
.control
stop when time > 6u
tran 1n 20u
let t_end = time[length(time)-1]
while t_end < 19.99e-6
  let t_mid = t_end - 1e-6
  let t_begin = t_end - 2e-6
  meas tran settle_late_v avg v(vout) from=$&t_mid to=$&t_end
  meas tran settle_early_v avg v(vout) from=$&t_begin to=$&t_mid
  if abs(settle_late_v - settle_early_v) < 1e-3
    break
  end
  let t_next = t_end + 1e-6
  delete all
  stop when time > $&t_next
  resume
  let t_end = time[length(time)-1]
end
let settle_stop_us = t_end*1e6
print settle_stop_us
rusage time
* the raw file holds the saved nets alone
unlet t_end t_mid t_begin t_next settle_late_v settle_early_v settle_stop_us
write pump.raw
.endc
