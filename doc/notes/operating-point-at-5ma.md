# Operating point at 5 mA

The loop-gain bench, in its first `signoff sim` run at tt on the first-cut schematic, found its operating point at 0.1 mA but not at 5 mA. ngspice's dynamic and true gmin stepping both failed, source stepping failed, and the transient operating point then ended with VOUT at 2.40 V, GATE at 1.23 V and PBIAS 0.25 V below VIN. That state is not a solution. The bias filters (megaohms into about 9 pF) had not settled within the transient operating point's short ramp, so the first stage had no tail current.

Two things made the 5 mA point hard to reach:

- The TIA was an ideal 5 mA sink. With the pass device off during the first iterations, it pulled VOUT far below ground. A TIA draws no current until its supply is up, so every bench now models it as a sink of I times tanh(VOUT / 0.1 V), which is the full current above 0.3 V and fades to zero at 0 V. Its small-signal conductance at 1.2 V is below 1e-12 S, so the AC and noise runs see a pure current sink.
- Some nodes have no DC path during gmin stepping, for example the plates of the MIM capacitors behind switches. `.option rshunt=1e12` puts 1 TOhm from every node to ground. That is 1.2 pA at VOUT, well below every current that the figures depend on, and with it source stepping reached the regulated point in a hand run of the same deck's operating point at 5 mA (VOUT 1.1989 V, GATE 1.493 V at tt, first-cut schematic).

A hand-run DC sweep of the load from 0.1 to 5 mA in the same deck reached the same point, which confirmed that the state at 2.40 V was an artefact. Both the sink and the shunt are in every bench and in the sign-off options.
