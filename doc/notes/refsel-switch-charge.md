# refsel switch charge at SSDONE

XINPREF and XINNFB were widened from w=1u to w=4u to lower their thermal noise. After that change, the refsel sequence bench at ff_hot showed a 55 mV spike on INP when SSDONE_H rose (31 mV at tt), where the w=1u switches had given 7 mV. The cause is the gate edge of XINPREF, which couples into INP and into VREF, and VREF has only the 10 kOhm source behind it.

We fixed it in two steps:

- XINPSOFT now takes its gate from a third inverter (RAMPLATE), so it opens after XINPREF has closed at SSDONE_H and closes after XINPREF has opened at CAL fall. At CAL fall this also stops VREF from being shorted to the empty CSOFT for an inverter delay, which lowered the peak VREF droop at tt from 206 to 159 mV.
- XINPSOFT was widened to w=4u like XINPREF, so its turn-off charge offsets the turn-on charge of XINPREF.

The spike is now 14.6 mV at ff_hot and 8.8 mV at tt, and its area fell from 192 to 54 mV ns at ff_hot. INP is within 1 uV of VREF 100 ns after the edge at every corner.
