# cp: zero-current operating point

## What failed
At the slow process corner at -40 C (1.71 V) the pump bench read 0.15 uA of up current at vctrl = 0.5 V and 0.13 uA of down current at 0.9 V, against 57.6 uA. The same deck was correct at the typical, slow and fast corners. The DC solution had the ipump pin at -51 V.

## Cause
The pfet cascode bias vcasp was made by a diode whose sink mirrored nref, and nref in turn came from a pfet copy cascoded by vcasp. With no current in that loop vcasp rises to one threshold below vdd, every pfet cascode is off, nref falls to ground and nothing pulls vcasp down again. The reference cascode then blocks the ipump diode, so the bench's ideal sink drove the pin far below ground. It is a genuine second operating point of the circuit, not a solver artefact, and the bias block's sink would have left the pump dead at power-up.

## Fix
The vcasp sink now takes its gate from an uncascoded pfet copy of ipump (xmp_sb into the diode xmn_sb), which conducts whenever the bias draws current. The vcasn generator already used an uncascoded copy. After the change the bench reads 57.4 to 57.6 uA at every vctrl at that crossing.
