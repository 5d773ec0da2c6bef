# Costel

Costel is a 5 Gb/s differential transmit driver for an optical-module retimer on
IHP SG13G2. A half-VDD current-mode H-bridge with a 100 ohm rppd back-termination
launches a 600 mVppd transition swing (300 mVppd with RANGE low). Its PMOS and
NMOS current sources drop into triode on repeated bits, so the steady swing falls
to two thirds (3.5 dB of de-emphasis) without a separate tap driver.

## 1. Block diagram

```
 DINP/N -> xret (cmldff) -Dn-+-> xpre (predrv) -> xlp[AB] (legdrv_p), xln[AB] (legdrv_n) -> xout (outstage) -> OUTP/N
 CKP/N  -> xck (ckbuf) -CK->  |                                                              CT -> xcm (cmota) -> VTRIM
                             +-> xdly (cmldff) -Dp-> xpre
 IREF, RANGE -> xbias (bias) -> all blocks;  xemr (emref) -> VLPF, VLNF
```

## 2. Status

Only the output stage (cells/outstage.spice) exists at transistor level so far.
It was simulated at tt with bench-level gate voltages only (schematic, DC
operating points, not a signoff run): 293 mVpd (587 mVppd) into 100 ohm on a
transition bit with about 5.9 mA from the supply. No other block, bench or
measurement code is committed yet, so no specification row is measured. Every
row, cell, bench and planted fault still to come is listed in signoff/pending,
which CI prints.

## 3. Commands

The tests are run by `make test`, which runs `signoff run signoff/costel.toml`.
signoff is a tool the project needs (installed on the build machine). Its last
line is the verdict, and only SIGNOFF PASS is signed off; the run now ends
SIGNOFF OPEN because every row is pending.
