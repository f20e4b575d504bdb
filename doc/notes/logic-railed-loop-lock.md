# Logic: a railed loop read as locked after a slip

The lock rule asks for 32 consecutive reference cycles with the window flag clear and no cycle slip. A loop whose control has reached its rail with the ring a fraction d short of the target sweeps its phase error through one period every 1/d cycles, always with the same sign, and the detector wraps at each full period. Right after a wrap the error grows from zero by d times 2.5 ns a cycle, so the flag stays clear for trip / (d x 2.5 ns) cycles. With a 40 ps trip (the top of the window rows) and d = 0.05% that is exactly 32 cycles, and with the 45 ps rising trip that the detector bench measured at ss it is 36, so the rule alone can declare lock once in every slip period.

The slip check does not stop it. It compares a reference count with the fb count sampled on the falling edge, so it trips when fb passes that edge, at half a period of phase error, while the clear cycles come only after the detector wraps at a full period, 1000 cycles later at 0.05%.

We ran the logic bench's railed case outside the bench at other shortfalls, with the tt, ss and ff parameter sets and the ring drifted after lock until the rail left it short. With the rule alone, a slow loop was read as locked at 0.03% at tt and at 0.03% and 0.05% at ss, once a slip period, and stayed unlocked at 0.1% and 0.5%. A fast loop stayed unlocked at 0.05%, 0.1% and 0.5%, because its falling trip points (28.9 and 39.0 ps at tt and ss) give fewer than 32 clear cycles at 0.05%.

The lock detector now remembers a slip that comes after a lock in the same acquisition, and then asks for 256 clear cycles before it declares lock again. This holds a slow railed loop off down to 0.007% with a 45 ps trip. A first attempt refused lock for a fixed time after any slip, which did not help because of the half-period lag. A second one asked for 256 cycles after any slip in the acquisition, but the sampled count difference also steps when the free-running fb edge passes the falling edge during pull-in, and 16 of 370 lock and sweep cases then missed the 3 us budget. Counting only slips after the first lock kept every lock and sweep case within 2.71 us, and slow loops short by 0.015%, 0.03% and 0.05% stayed unlocked with every set. The bench keeps the 0.05% case, fast and slow, with each set.

A target beyond reach at calibration is a separate case. The reach check with its drift reserve ends calibration with cal_fail before acquisition, so such a loop never reaches the lock rule (unreachable cases of the logic bench).

The 256-cycle rule has since been replaced. A slip after lock now starts a new calibration, so a railed loop moves to another band instead of waiting in acquisition (note "Logic: calibration again after a slip or a timeout"). The bench's railed cases now expect that calibration and a lock on the new band.
