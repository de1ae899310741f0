# Bias: 201 nA in standby on the bias testbench

## What failed
After the falling reference went in, the bias testbench read 191.6 nA of supply current in standby at the typical
corner and 423.4 nA at fast, against 11 nA before.

## Cause
The testbench averages the supply current from 0.3 to 0.5 us after standby rises. At that point the cold booster's
gate vbxc is still climbing towards its resting point, about 0.5 V below vdd (1.294 V at typical). Standby has no
switch on vbxc, so its only pull-up is its own diode, which carries almost no current and must charge about 3 pF
of leg gates. While vbxc climbs, the fixed legs' 23 booster units pass current into vbnn, which standby holds at
vss, through the fixed legs' switch xrsw_f. That switch had its gate tied to vss, so it stayed closed in standby.
An operating point with standby high gives only 4.1 nA at typical, so the reading was the tail of the booster's
turn-off rather than a leak.

We left vbxc without a standby switch on purpose. A switch would hold it at vdd, and on leaving standby it would
then have to slew down to its working value, which already sets part of the start-up time at the cold end.

## Fix
xrsw_f is now opened by part_off, like the switched legs, so in standby and bypass the booster's tail has no path
into vbnn. The testbench now reads 19.5 nA at typical and 13.1 nA at fast, and the operating point 3.9 nA at
typical.

After the start-up repair of doc/failures/bias-startup-settle.md the testbench reads 42.8 nA at typical, while
an operating point of a bias deck in standby (with its kit buffers) gives 6.7 nA against 6.3 nA before. The
reading is again a turn-off tail inside the testbench's window, not traced to a node this time.
