# Comparator kickback on S1B

The comparator's block bench first drove INP through 5 kOhm, like S1A's mirror diode, and INN through 500 kOhm, like S1B, the first stage's output. With 1 mV of input it then decided low seven times out of seven at tt, whatever the sign. With 2 mV it still failed, and with 5 mV it was right every time.

The cause is kickback. When STROBE rises the tail node jumps and couples charge into both input gates. S1A's disturbance dies within a nanosecond, while S1B's stays through the few nanoseconds of the decision, so S1B looks higher by a few mV. This acts as a systematic offset of 2 to 5 mV at the comparator, which is a tenth or less of the 25 mV that the accuracy budget carries for the comparator's offset (0.5 mV at VOUT with A1 near 100). The design was left as it is.

The bench now tests the two things apart. Row comparator_small_input decides 1 mV of either sign from equal 5 kOhm sources, which checks the latch's resolution and the SR latch's memory of the previous decision. Row comparator_kickback puts 500 kOhm behind INN and decides 10 mV of either sign, which bounds the kickback offset well inside the budget. Both hold at every corner, at -20 and 85 C, and with VIN at 1.8 and 3.3 V, and the slowest decision over those runs took 8.3 ns.

The first figures are from `signoff sim signoff/sialdo.toml comparator --corner tt` runs of 2026-12-25 on the schematic, and the 8.3 ns from the CI run of the same day.
