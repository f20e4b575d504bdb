* Development stand-in for the quadrature buffer
.subckt quadbuf inp inn outp outn vbn vdd vss
Boutp outp vss V={v(vdd)*0.5*(1+tanh(40*(v(inp)-v(inn))))}
Boutn outn vss V={v(vdd)*0.5*(1-tanh(40*(v(inp)-v(inn))))}
.ends quadbuf
