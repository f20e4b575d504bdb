* Development stand-in for the filter: the same halves, no gates
.subckt filter vcp vcn preset forcep forcen vdd vss
Rp vcp zerop {12k*rscale}
Cp zerop vss {6.5p*cscale}
C2p vcp vss {0.26p*cscale}
Rn vcn zeron {12k*rscale}
Cn zeron vss {6.5p*cscale}
C2n vcn vss {0.26p*cscale}
.ends filter
