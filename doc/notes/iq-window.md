# Ground current read during calibration

The first CI run after the bias phase grew to 8 us failed the ground-current row with 617 uA at tt. The quiescent-current bench averages I(VIN) over a fixed window, 17.5 to 19.5 us, which had been 1.3 us after READY. With the longer bias phase READY rises at 21.2 us, so the window fell inside the search, where the bias block's 10 uA precharge copies and the held second stage draw their current.

The fixed window was the wrong depth for the fix, since any later change of the sequence would move READY again. The deck now measures READY and averages from 4 to 6 us after it, in a run of 28 us. If READY comes too late for the window, the measure fails and the run fails with it. A `signoff sim` run at tt gave 138.5 uA (window 25.3 to 27.3 us), with the lock-out in.
