# Double clock edges in the logic

The first start-up run at tt dropped CAL at 6.3 us instead of 9.2 us, and the bits took 8 or 9 clocks each instead of 12. The logic alone, run with a 10 ns step, kept the right times.

The cause was the input bridge. Its adc_bridge had in_low at 0.4 VDDD and in_high at 0.6 VDDD, and an input between the two is passed on as unknown. Whenever the analog solver put a time point inside the 1 ns clock edge, the logic saw 0 to X and then X to 1, and Icarus counts each as a rising edge. How often that happened depended on the time steps, so the count ran about 1.4 times fast.

The bridge now has a single threshold at half of VDDD (in_low equal to in_high), so there is no unknown band. In the next start-up run at tt (`signoff sim`, schematic) CAL fell at 9.30 us, and the logic alone puts READY at 15.2 us.
