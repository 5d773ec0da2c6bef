# Limit level settles in 140 to 210 ps

The limit edge (full on to limit) of the leg gates is the slowest of the three.
In the leg driver testbench (schematic) the PMOS leg gate reaches 50 mV of VLP
197 ps after the rail edge at tt and 213 ps at ss_hot, and the NMOS leg gate
142 ps and 156 ps, against a goal of about 60 ps.

Cause: in the first cut the 30u PMOS drain switch of the follower left the
follower in triode for the first 60 ps. Once that was fixed (60u switches), the
last 100 mV is set by the follower's transconductance at its bias, so its time
constant is about C n Vt / I, near 150 ps for 0.75 pF at 300 uA. TOP rises slower
than the gate, so the gate approaches VLP from below and is never kicked above
it at any corner run.

Fix: none in this cut. The second bit of a run carries about 5% more swing than
the last one (0.42 against 0.40 Vppd at tt). A sink near 1 mA would give 60 ps,
and it is affordable only if the sink is switched off outside the limit state
(for example in series with a switch on A), since an always-on sink fights the
pull-up on every off bit.

The follower's bias sink now sits behind a switch driven by the leg's own data
(A in legdrv_p, AB in legdrv_n), so it draws nothing through the pull-up or
pull-down on an off bit. eye5 at tt (schematic core, extracted outstage) gave
3.60 mA for the four leg drivers against 4.14 mA before, with the eye and the
de-emphasis unchanged within 2 mV and 0.05 dB.
