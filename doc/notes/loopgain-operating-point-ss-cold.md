# Loop-gain operating point at ss_cold

Once the loop-gain bench printed VOUT at each operating point, its `signoff sim` run at ss_cold on the schematic of the trim DAC with its fractional unit stopped in the post with "|T| never falls through one". The 0.1 and 0.3 mA points were found by gmin stepping. At 1 mA and above, gmin and source stepping both failed and ngspice fell back to a transient operating point, which ended with VOUT at 0 V (vout_heavy_err_mv 1199.9). That is the dead regulator that the operating-point rows are there to catch. Every variant of the margin work failed the same way at ss_cold, so the cause is the bench, not a design change.

The bench now gives `.nodeset v(vout)=1.2 v(vfb)=0.6`. Both levels hold at every load, so the hint does not steer the result at one load more than another. With it, the run at ss_cold found every point directly, VOUT within 2.1 mV of 1.2 V at 5 mA, and gave 54.3 degrees at 5 mA before the margin work.
