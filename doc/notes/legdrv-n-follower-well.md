# NMOS leg limit level below the servo's output range

With the leg drivers' first cut in place, the emref block bench (signoff sim, schematic, tt) put VLNF at
0.09 V at tt, and the leg-driver bench found 0.07 V needed at ss_cold. The
N servo's output stage cannot pull that low and stay in saturation, so it lost
gain and the replica ratio moved.

Cause: the PMOS follower in legdrv_n had its well at VDD. Its source sits at the
NMOS leg's limit level (about 0.7 V), so body effect added about 0.1 V to its
threshold and pushed VLNF down by the same amount.

Fix: the follower has its own well tied to its source (the leg gate G), in
legdrv_n and in the emref copy. VLNF rose to 0.15 V at tt, with a replica ratio
of 0.675.
