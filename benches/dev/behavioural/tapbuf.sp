* Development stand-in for the tap buffer
.subckt tapbuf inp inn out vbn vdd vss
Bout out vss V={v(vdd)*0.5*(1+tanh(40*(v(inp)-v(inn))))}
.ends tapbuf
