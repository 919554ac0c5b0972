# A sensitivity point started with the bias nodes at their DC state

The sensitivity search presets the bias and top nodes near their settled heights (`tools/sens.py`, BIAS_PRESET). This record checks that the state it reads is the one the circuit reaches without them, at the figure's power, -11.25 dBm, tt, 10 uA, on the working tree of commit 9948c74 (extracted 20u chain, b1 fed from c1 through 300 kohm).

1. `signoff sim signoff/allur.toml steady --corner tt --at pin_dbm=-11.25 --at iload=1e-05 --at vset=1.0`: the search's point deck without bias presets (store at 1.0 V and the main chain at its quarters; bias nodes from their DC state). The store and chain presets were within 0.97 mV 1 ns in. The bench's settling loop stopped at 9.5 us, its first check under 3 mV: vload 0.9545 V, still rising 2.93 mV over the last 0.4 us.
2. The same deck (its `run.sp` from that run's folder) with the first settling check moved to 20 us and the cap to 20.5 us, run by hand with ngspice and the kit's OSDI models: `figures.txt` is every figure it printed. At 20 us vload is 0.9953 V and rises 0.73 mV over the last 0.4 us; b1 to b5 read 0.401, 0.482, 0.587, 0.629 and 0.602 V.
3. The search's own point with the bias presets (sens bench at tt on the same tree): 1.0100 V at 2.5 us, 0.19 mV over the last 0.4 us.

From 9.5 to 20 us the rise slows from 7.3 to 1.8 mV/us, a time constant of about 7.6 us, which leaves about 14 mV to come after 20 us: about 1.009 V, where the preset point reads 1.0100 V. The preset point therefore reads the state that the circuit approaches from its DC bias state, which at tt takes tens of microseconds near sensitivity; read at 20 us, the point started from DC still sits 5 mV under 1.0 V.
