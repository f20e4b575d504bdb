# Ring: cross-coupled tail in triode in the top band

With an nmos_lvt cross-coupled pair, the common source of the pair in band 31 sat at 0.12 V at the balanced point, and the cross-coupled tail lost 10% of its current against its diode.

The pair carries up to 150 µA a device on few fins, so its VGS reached 0.46 V below an output common mode of 0.58 V.

We changed the cross-coupled pair to nmos_slvt, which gives back about 80 mV. The fin count stays small (6) because the pair must keep gm·R at or below 0.5 in band 0, where the load resistance is highest.
