* Development stand-in for the filter: the same halves, no gates
.subckt filter vcp vcn preset forcep forcen vdd vss
Rp vcp xp {12k*rscale}
Cp xp vss {6.5p*cscale}
C2p vcp vss {0.26p*cscale}
Rn vcn xn {12k*rscale}
Cn xn vss {6.5p*cscale}
C2n vcn vss {0.26p*cscale}
.ends filter
