# Loop bench: the model ran at half the transistor run's correction

## What failed
The loop bench's behavioural run, started from the transistor run's first error, corrected about 10 ps in the
first cycle where the transistor run corrected 22.5 ps (typical corner, first error 114.1 ps), so the model error
was 43.5 % at typical against 20 %. At the slow corner the transistor run levelled out near 25 ps over its ten
cycles while the model went on to zero.

## Cause
Two things. The model's detector and pump were the nominal ones (gain 1, design current), while the transistor
detector and pump deliver charge that is not a line through zero. A run of the detector, pump and bias with fb
stepped from 225 ps early to 225 ps late (N = 16, vctrl at the lock voltage, 5 ps step) gave, in units of I_cp
times phase at the typical corner, -102.3 at -100 ps, -11.3 at -25 ps, 28.4 at 0, 69.6 at 25 ps, 166.3 at
100 ps and 268.4 at 200 ps. Beyond 75 ps either way the slope is 1.0, but the fb-late side sits 67 ps above the
fb-early side, and the step between them spans about 150 ps around zero (the detector's pulse tails, see
pfd-gain-near-zero.md). A step that starts 100 ps late therefore sees about 1.4 times the nominal gain and
settles towards the phase of zero charge near -20 ps. The slow and fast corners gave the same shape (zero
charge at -22.8 and -16.2 ps).

Second, ctrl wrote the lock band 80 ns before the pump opened, and the switched band plates had not settled by
then: fb's period still moved by about 20 ps a cycle at the release (typical), and by 170 ps then -68 ps at the
slow corner. The transistor run's ring was still changing frequency during the step, which the model's ring
is not.

## Fix
The loop bench measures the detector and pump's charge over fb offsets of -225 to 225 ps in 25 ps steps at the
lock voltage, side by side with the transistor runs, and the model takes the line fitted to the charge between
the step's start and the phase of zero charge (25 ps wider each way) as its gain and its zero, the latter as a
delay on one detector input. ctrl's bias wait is now four cycles, so the plates settle before the pump opens, and
the model's ring starts at the transistor run's last free-running fb period before the release. On the sign-off
run's data of fd3b1f9 (plates not yet settled), the fitted line alone brought the model error to 14.3 % at
typical and 9.1 % at fast, and left 44 % at slow.
