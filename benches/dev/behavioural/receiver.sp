* Development stand-in for the receiver
.subckt receiver in outp outn vtail vdd vss
Bp outp vss V={v(vdd)-0.125+0.125*tanh(30*(v(in)-v(vdd)/2))}
Bn outn vss V={v(vdd)-0.125-0.125*tanh(30*(v(in)-v(vdd)/2))}
.ends receiver
