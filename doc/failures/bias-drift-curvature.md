# bias: a straight-line reference leaves the ring 7 % off at fixed codes

## What failed
With the ring legs fed from the falling reference alone (vgs/R over res_generic_nd), oscillator decks at fixed
band 5, trim 32 and vctrl = vmid gave -4.1 % and -6.8 % at -40 and 125 C against 27 C at N = 16, and -7.4 % and -4.4 %
at N = 8 (typical corner), so about 7 % of span against 3 %. Mixing in the beta multiplier's rising current only
trades one end against the other.

## Cause
After the tail fix the ring's frequency per ampere is concave in temperature: it peaks near 27 C, and N = 8, which
runs nearer threshold, wants a steeper current than N = 16. Any mix of two currents that are nearly straight in
temperature leaves both ends low.

## Fix
A cold booster adds the falling current less the beta multiplier's current once it is positive (below about
10 C), and the N legs mix three currents: the fixed legs (N = 8) take the falling current and the booster with one
rising unit taken out, and the switched legs add some rising current. Operating points of the bias alone at the
three corners and three temperatures set the counts, and oscillator decks checked them.

A first version copied the falling current into the legs with l = 0.5 pfets from the reference's own diode. At 125 C
those copies ran in weak inversion with 0.6 V more drain voltage than the diode, and the fast corner gave 9.4 % at
N = 8. The falling current now reaches the legs through a copy of xcm1 and a long (l = 2) pfet diode (vcq).
