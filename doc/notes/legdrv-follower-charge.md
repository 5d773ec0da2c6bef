# Follower gate charge moves the limit-level lines

With a 30u follower and 0.6 pF of cap_cmim on VLPF in each legdrv_p, VLPF rose
by 27 mV at the start of every run in the leg driver testbench (schematic, tt,
VLPF fed through 10 kohm), and stayed there for nanoseconds. The steady leg
current fell by about 8% during the run. legdrv_n showed the same on VLNF.

Cause: on a full-on bit the follower has its source at VSS and its drain pulled
to VSS through itself, so it carries a full inversion channel. On the next
repeated bit its drain goes to VDD and its source to VLP, and the channel charge
and the overlap charge leave through the gate into VLPF. The servo that drives
VLPF is slow, so the step stays for the rest of the run and depends on the data.

Fix: the decoupling cap_cmim is raised to 1.5 pF (30u x 33u) in each cell and
the follower is kept at 30u (legdrv_p) and 40u (legdrv_n). The lines still move
by 16 mV (VLPF) and 21 mV (VLNF) peak to peak at tt in mixed data, which is
about the whole gate budget of the de-emphasis. A follower switched at its
source (drain always at the rail) would keep its channel and remove most of
the step. It is not built yet.
