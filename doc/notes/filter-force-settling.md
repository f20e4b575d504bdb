# Filter force settling

With a 5 uA tap ladder (Rb = 20 kohm), benches/dev/filter_tb.sp at tt left the lines 2 to 4 mV short of the taps after 400 ns of force. With the gates on the lines rather than on the capacitor nodes, even a 20 uA ladder took 270 to 345 ns to come within 2 mV.

The 6.5 pF of each half charges through the tap's Thevenin resistance (0.71 Rb for this ladder ratio), the gate, and the 12 kohm zero resistor when the gate sits on the line. A stiffer tap costs ladder current, because the 0.1 V step fixes Rb = 0.1 V / I.

We moved the gates to the capacitor nodes, so the zero resistor is out of the charging path and the lines follow through C2 within 3 ns, and set Rb = 5 kohm (20 uA at tt). Force now settles to 2 mV in 110 to 132 ns at tt, 159 to 194 ns at ss and 70 to 84 ns at ff. Preset settles in 12 to 33 ns.
