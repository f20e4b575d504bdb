# Detector: reset released before the masters flipped

With PMOS pull-ups on the master and slave outputs driven straight from the AND node, UP and DN hovered near their crossing for 150 ps at zero phase offset, and a slave holding UP high with its clock low was never cleared.

The slave pull-up acted faster than the master one, so UP fell, the AND let go, and the slave, still transparent, copied the unflipped master again. The AND node also cannot fall below the floor of its own stack (about 0.35 V), which left the pull-ups too weak to beat the 40 uA hold pair of a slave.

The AND node (reset_n) now feeds an 8 kohm and 0.5 fF delay and an inverter, whose full-swing output drives NMOS clear devices on the master and slave (1 and 2 fins, 38 and 76 uA against 20 and 40 uA). The reset lasts 54 to 60 ps at tt and clears a slave in either clock phase.
