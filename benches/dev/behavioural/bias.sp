* Development stand-in for the bias block
.subckt bias pd vcm vbn ibcp ibring vdd vss
Bvcm vcm vss V={v(vdd)/2}
Vvbn vbn vss 0.3
Icp vdd ibcp 10u
Iring vdd ibring 40u
.ends bias
