# Ground current read during calibration

The first CI run after the bias phase grew to 8 us failed the ground-current row with 617 uA at tt. The quiescent-current bench averages I(VIN) over a fixed window, 17.5 to 19.5 us, which had been 1.3 us after READY. With the longer bias phase READY rises at 21.2 us, so the window fell inside the search, where the bias block's 10 uA precharge copies and the held second stage draw their current.

The run now lasts 28 us and the window is 25.5 to 27.5 us, 4 us after READY. A `signoff sim` run at tt then gave 138.4 uA, with the lock-out in.
