* Development stand-in for the pump: 18.75 uA steered by UP and DN, ideal common-mode feedback
.subckt pump upp upn dnp dnn vcp vcn icp0 icp1 icp2 icp3 icp4 icp5 vcm ibcp vdd vss
Bupp vss vcp I={18.75u*0.5*(1+tanh(40*(v(upp)-v(upn))))}
Bupn vcn vss I={18.75u*0.5*(1+tanh(40*(v(upp)-v(upn))))}
Bdnp vcp vss I={18.75u*0.5*(1+tanh(40*(v(dnp)-v(dnn))))}
Bdnn vss vcn I={18.75u*0.5*(1+tanh(40*(v(dnp)-v(dnn))))}
Bcmp vss vcp I={10u*(v(vcm)-(v(vcp)+v(vcn))/2)/0.1}
Bcmn vss vcn I={10u*(v(vcm)-(v(vcp)+v(vcn))/2)/0.1}
Rbias ibcp vss 30k
.ends pump
