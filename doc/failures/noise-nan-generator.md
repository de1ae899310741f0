# Noise budget: NaN generators at the fast corner

## What failed

The first run of the noise budget at the fast corner (ff, 1.89 V, -40 C) stopped while reading the tail current noise, because the ascii raw file of the .noise run held NaN values.

## Cause

ngspice returned NaN at every frequency for the channel thermal generator (id) of 13 switch devices that sit in deep triode: the window ladder's foot switch in the bias, and the foot and one output NAND device of each of the six qbufs. The device totals that ngspice writes beside the generators stayed finite for all of them, which suggests that the channel noise of these fully-on switches is left out of their totals. This was not traced. Of the 13, only the ladder foot is counted (in the bias share), where it sits in series with 4.5 kohm of ladder.

## Fix

The raw reader now checks only the frequency vector, and the budget checks the vectors it uses (each device's total and its flicker generator), naming the device if one of them is not finite. A NaN total in a counted device still stops the run.
