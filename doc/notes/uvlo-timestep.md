# Time steps in the lock-out bench

The block bench stopped with 'timestep too small' in up to four of its 18 cases, mostly at VGOOD_L (the VDDD-side node of the down-shift) while VGOOD_H switched slowly, and also at VGOOD_H and at a node of the shorted divider units. Those nodes had no capacitance beyond the devices', and VGOOD_L is pulled up by a long hv PMOS of about 30 nA.

We added estimated wire loads, as the other cells carry: 20 fF on VGOOD_L for its route to the VDDD side, 5 fF on the hysteresis node and on VGOODB_H, and 2 fF on the internal logic nodes. Every case has run to its end since. The deck also carries rshunt=1e12, as the sign-off options do, so that a hand run sees the same matrix.

The failures and the clean runs are from `signoff sim signoff/sialdo.toml uvlo --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --at vdd=1.8,3.3` runs of 2026-12-25.
