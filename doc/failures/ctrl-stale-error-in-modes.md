# ctrl: error held through bypass and standby after a reference loss

## What failed
In the logic bench the reference stopped for 2 us while locked (lock 0, error 1, ref_lost 1, as intended) and
came back, and bypass was written on its second rising edge. Error and ref_lost stayed high for all 3000
cycles of bypass and cleared only after bypass was left. Standby written at the same point did the same.

## Cause
The sequencer entered BYPASS before it could pass through its bias wait, where it tells the watchdog that the
reference is back. Bypass stops the ring, and the watchdog runs on fb, so it could not clear ref_lost until
the mode ended, and error followed ref_lost directly.

## Fix
ctrl leaves ref_lost out of error while bypass or standby is set, and after the mode until the watchdog clears
it in the bias wait. ref_lost still gates lock and the pump. The watchdog toggles an epoch bit on each new
loss, so a loss other than the one that the mode answered still shows at once. The logic bench now keeps error
low from the write through the mode and the relock after it. Two further cases stop the reference again 1 and
4 cycles after bypass is left, and error rises in both.

The first of those cases failed at first for a reason in the bench: its behavioural loop restarted fb only
on a reference edge after bypass fell, so with the reference stopped fb never ran again. The model now
restarts fb as soon as bypass, standby or its own stop falls, as the ring would.
