# Load step passed with the regulator off

The first corner run of the load-step bench reported 1.9 mV of undershoot at ss_cold, which looked like a pass. The bench then held EN high and CAL low from the start, so ngspice had to find the operating point of the running regulator. At ss_cold that failed, the transient fallback left the bias filters unsettled, and VOUT stayed near 0 V for the whole run. The post measured the undershoot from the level before the step, so an output that never came up showed almost none.

We fixed both ends:

- The bench now starts the regulator as in use. EN rises at 0.2 us, CAL is high until 4.2 us so the bias filters are precharged, SSDONE rises at 8.2 us, and the steps are at 12 and 22 us. The operating point is then the easy one with everything off.
- The post takes the level before the step, and the level at 5 mA, as references only when they are within 2% of 1.2 V. Otherwise it measures against 1.2 V and prints the settling time as the whole window, with a note on stderr. An output that is off or oscillating now fails the undershoot and settling rows instead of passing them. The planted fault that opens the fast path's coupling capacitors makes the loop oscillate, and it is caught this way.

After the change the bench gave 141 mV at ss_cold in CI, with the fix of the undershoot note.
