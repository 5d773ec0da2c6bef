# Costel

Costel is a 5 Gb/s differential transmit driver for an optical-module retimer on
IHP SG13G2. A half-VDD current-mode H-bridge with a 100 ohm rppd back-termination
launches a 600 mVppd transition swing (300 mVppd with RANGE low). Its PMOS and
NMOS current sources drop into triode on repeated bits, so the steady swing falls
to about two thirds (3.5 dB of de-emphasis) without a separate tap driver. The
limit level that does this is set by servos on 1/10 replicas of the output stage.

## 1. Block diagram

```
 DINP/N -> xret (cmldff) -Dn-+-> xpre (predrv) -D,P rails-> xlp[ab] (legdrv_p) -GPA,GPB-> xout (outstage) -> OUTP/N
 CKP/N  -> xck (ckbuf) -CK->  |                             xln[ab] (legdrv_n) -GNA,GNB->    CT -> xcm (cmota) -> VTRIM
                             +-> xdly (cmldff) -Dp-> xpre
 IREF, RANGE -> xbias (bias) -> VBP, VBN, VTRIMH, VBT, VBPS
                xemr (emref) -> VLPF, VLNF (limit levels of the leg drivers)
```

Every block is one SPICE subcircuit in cells/. The flip-flop (cmldff.spice) and
the top level (costel_tx.spice, with costel_core, whose supplies and loop nodes
are reached one by one by the benches) are hierarchy levels.

## 2. Pins

The IP has the following pins.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V supply and ground |
| DINP, DINN | input | Data, CML, 0.4 V single-ended swing below VDD |
| CKP, CKN | input | Full-rate clock, CML, rising edge at mid-bit |
| RANGE | input | CMOS, high selects 600 mVppd, low 300 mVppd |
| IREF | input | 100 uA reference current sunk by the IP |
| OUTP, OUTN | output | Driver outputs to the pads |

## 3. Status and results

Every block is at transistor level and the whole driver runs in every bench. The
table below gives the figures of the `signoff run signoff/costel.toml` made by
.ci/run on a clean clone on 2026-12-22 (all schematic, with estimated wire loads
and no layout). A figure outside its limit is marked "miss".

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 565 | 330 miss | 82 miss | 569 |
| swing_low (mVppd) | 255 to 345 | 288 | 186 miss | 51 miss | 283 |
| deemphasis_high (dB) | 2.5 to 4.5 | 2.78 | -2.07 miss | -2.30 miss | 2.85 |
| deemphasis_low (dB) | 2.5 to 4.5 | 2.50 | -1.84 miss | -2.82 miss | 2.38 miss |
| eye_5g (mV) | at least 200 | 340 | -406 miss | -389 miss | 367 |
| jitter_5g (ps) | at most 30 | 24 | 144 miss | 181 miss | 10 |
| function, bit errors | 0 | 0 | 16 miss | 22 miss | 0 |
| power (mW), tt only | at most 24 | 27.0 miss | | | |
| cm_offset (mV) | -40 to 40 | -6.6 | 3.0 | 1.3 | -11.5 |
| cm_offset_traffic (mV) | -40 to 40 | 18.6 | -81 miss | -224 miss | 25.7 |
| cm_loop_pm (deg) | at least 55 | 61.7 | 59.5 | 68.0 | 50.9 miss |
| emphasis_loop_p_pm (deg) | at least 55 | 88.8 | 88.1 | 91.2 | 86.7 |
| emphasis_loop_n_pm (deg) | at least 55 | 92.4 | 91.9 | 94.7 | 91.6 |
| startup (ns) | at most 1000 | 902 | 798 | 1056 miss | 726 |

The 30 fixed-seed mismatch samples of cm at each corner gave -19.9 to +10.6 mV in
114 of 120 samples. The other 6 lost the held transition state (the delay
flip-flop's slave follows its master with the clock stopped) and gave no figure.
The stretch rows at 10 Gb/s are missed at every corner (eye -404 to -429 mV).

At the slow corners the pre-driver loses isolated bits, so the P legs turn off
together and the outputs collapse towards VSS. This one fault is behind most of
the misses at ss_cold and ss_hot. Every miss, every part not built (the model,
the drawn output stage, the planted faults, the crossings and the long sweeps)
and the reason for each stand in signoff/pending, which CI prints. The design
failures met so far and their fixes are in doc/notes/, and the design review of
the plan in doc/design_review.rst.

## 4. Commands

signoff is a tool the project needs (installed on the build machine). It runs
the benches at the corners of signoff/corners.toml and judges each figure. Its
last line is the verdict, and only SIGNOFF PASS is signed off. The run now ends
SIGNOFF OPEN, because the items of signoff/pending are open.

| Command | What it does |
|---|---|
| `make eye` | The main job: the 5 Gb/s PRBS7 eye through the channel at tt, printing eye height, jitter, bit errors, common mode, power and each block's supply current (about 3 minutes) |
| `make test` | The tests: `python3 -m pytest -q tests/cases`, then `signoff run signoff/costel.toml` (about 12 minutes on 8 cores) |

## 5. Benches and measurement

The whole-driver decks are in benches/ (levels, eye5, eye10, cm, startup, and
loops, which benches/loops.py runs in two passes), the block decks in
benches/blocks/, and the bench environment in benches/include/: the 50 ohm CML
sources, the pad and package (1.2 pF, 1 nH, 0.3 pF), the lumped channel and the
100 ohm far end. The channel's pytest case measured 0.086 dB of differential
insertion loss at DC, 5.98 dB at 2.5 GHz and 8.95 dB at 5 GHz between 100 ohm
ends. The PRBS7 and levels patterns in benches/patterns/ are generated by
costel/patterns.py (`make patterns`).

Waveforms are measured by the Python package costel (numpy): eye height, jitter,
bit errors and common mode; bit levels, swing and de-emphasis; held data states,
common-mode offset, loop phase margin and start-up settling. Its pytest cases in
tests/cases/ use synthetic waveforms with known answers.
