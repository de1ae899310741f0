# cp: dummy amplifier too weak to take the pump current

## What failed
With up steered to vctrl and the down sink steered to the dummy node for a long time (a DC state, or a long pulse during acquisition), the dummy node fell to about 30 mV while vctrl was at 0.5 to 1.3 V. The down cascode and mirror went into triode, so the first reference cycles after such a pulse would see a charge-sharing kick when the sink was steered back.

## Cause
The two parallel 5T OTAs that drive the dummy had tails of I_cp / 4 each. A 5T OTA can source or sink no more than its tail current, and the dummy has to take the whole pump current (57.6 uA at N = 16) whenever only one side is steered to vctrl. Near the ends of the vctrl range only one of the two input pairs conducts.

## Fix
Each tail is now 1.25 I_cp, with the loads widened to stay saturated at that current. At the typical corner the dummy now stays within 160 mV of vctrl while carrying the full pump current in either direction, and within 190 mV at the slow corner at -40 C. In the locked state both currents reach vctrl together and the dummy carries only the mismatch.
