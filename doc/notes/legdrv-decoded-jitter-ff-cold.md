# Decoded leg drivers: jitter over the limit at ff_cold

With the decoded leg drivers of commit 78c3e74, the restored fT doubler and
emref's NMOS target at 8:13 (commit e8c10c1), eye5 (schematic blocks, extracted
output stage) read 33.9 ps of jitter at ff_cold against the specification's
30 ps, and 28.3 ps at tt. The two-high stacks had given 19.2 and 17.5 ps. The
leg-driver runs before had not covered ff_cold.

The crossings at the output pins were sorted by the bit before them (hand runs
of the ff_cold eye5 deck with the leg gates saved). A transition after an
isolated bit crossed 29 ps later than one that ends a run, against 21 ps with
the stacks. Part of that gap is the de-emphasis itself, since a run ends from
the smaller steady level. The rest came from the leaving leg. A leg that leaves
from full on must travel further than one that leaves from the limit level, and
the slow off-level inverters of the decoded drive (legdrv_n 2u/4u, made slow to
turn a leaving N leg off after the arriving one) stretched that difference.

Cause: the N off level (datab) rose through a 4u PMOS into 31u of gate, so the
N leg's turn-off lagged far behind at ff_cold, and most after an isolated bit.

Fix: the datab inverter was made 3u/6u, and the N full-on pull-up was made 36u
so that the arriving N leg still turns on first at the slow corners (commit
806d89a). The trials are listed below, each eye5 with only the sizes given
changed from the tree of e8c10c1 (the first two trial rows) or of 46d46d9, which
only gives emref's limit-path copies single switches (jitter in ps, common-mode
offset in mV).

| legdrv_n datab | legdrv_n pull-up | Other change | Jitter tt | Jitter ff_cold | CM ss_cold | CM ss_hot |
|---|---|---|---|---|---|---|
| 2u/4u | 22u | none (e8c10c1) | 28.3 | 33.9 | +12.6 | +20.3 |
| 2u/4u | 22u | NOR and NAND series device on S doubled | 32.6 | 36.1 | | |
| 2u/4u | 22u | legdrv_p data inverter 2u/4u | 27.0 | 34.7 | | |
| 2u/4u | 22u | legdrv_p data inverter 8u/16u | 25.3 | 32.5 | | |
| 2u/4u | 22u | legdrv_p pull-up 56u | 27.3 | 33.1 | | |
| 1u/2u | 22u | legdrv_p data inverter 2u/4u | 27.7 | 46.1 | | |
| 4u/8u | 22u | none | 19.2 | 24.8 | +83.5 | +91.4 |
| 4u/8u | 22u | legdrv_p data inverter 8u/16u | 16.1 | 22.8 | +43.5 | +55.8 |
| 6u/12u | 22u | legdrv_p data inverter 8u/16u | 12.7 | 19.6 | +87.4 | +96.6 |
| 4u/8u | 22u | legdrv_p data inverter 8u/16u, off pull-down 5u | | 30.1 | | -0.8 |
| 4u/8u | 30u | none | | 24.8 | | +43.9 |
| 4u/8u | 36u | none | | 24.6 | | +32.2 |
| 4u/8u | 44u | none | 20.6 | 24.5 | +30.2 | +35.8 |
| 3u/6u | 30u | none | | 27.5 | | +18.8 |
| 3u/6u | 36u | none (kept) | 24.0 | 27.3 | +5.5 | +7.7 |

A faster N off level cuts the ff_cold spread and lifts the slow-corner common
mode, and a stronger pull-up takes the common mode back down. The P side's
inverter moved the tt common mode more than the jitter. With the kept sizes the
margins are 2.7 ps of jitter at ff_cold and about 32 mV of common mode at the
slow corners, at 22.1 mW at tt.
