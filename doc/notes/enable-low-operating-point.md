# Operating point with EN low

The decks that start with EN low (startup, en_toggle, cal_hold, loadstep, iq) began to lose their operating point once the lock-out had its fall filter. In the CI run of 81f0250, 3 of the 30 tt mismatch samples of the start-up bench ended with every node NaN after gmin stepping, source stepping and the transient operating point had all failed. The planted fault coupling_cap_on_vin then went uncaught in the CI run of 03416f1, because its load-step run at tt failed the same way, and no figure is no catch.

What we tried, each followed by a CI run of the whole configuration:

| Change | Start-up samples lost at tt |
|---|---|
| none (CI run of 81f0250) | 3 of 30 |
| KLU in the start-up deck (03416f1) | 3 of 30, other samples |
| the Schmitt stage's feedback pair removed from the lock-out (23a6c96) | 7 of 30, and the tt case with offset on S1B |
| optran with 10 ns steps over 10 us in every EN-low deck (9aa03b9, 22ddd47, 0ab5c4d) | none |

Hand runs of single failing decks had suggested each of the first two changes (doc/notes/uvlo-fall-filter.md, section Operating point), but which samples failed moved with every change. The failures are in the homotopy, not in the circuit: the regulator with EN low has a plain operating point, which a transient reaches. ngspice's transient operating point, the last fallback, could not start with its default 100 ns step. With `optran 1 1 1 10n 10u 0` it found the operating point of all eight decks lost in the CI run of 23a6c96, in about 100 s each. The normal steps still run first, so a deck that converged before gives the same result.

KLU stays in the start-up deck. In the EN-toggle deck it cost the operating point at ff_hot (CI run of 9aa03b9), so that deck keeps Sparse.

The coupling fault also showed a gap in the layout script: with the coupling capacitor's top plate on VIN, no device reaches VOUT, and the script stopped before drawing the pin. A port that no device reaches now gets a pad above the ring, so the fault extracts with VOUT left open.
