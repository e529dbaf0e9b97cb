# Design failures

Each failure met while the circuit was built, with its cause and the fix taken. Figures are from the
schematic at typical unless a corner is named.

## Filter

| failure | cause | fix |
|---|---|---|
| The first gm cell had 28 dB of DC gain, far below the 48 dB that the section Q needs. | sg13_lv_nmos has an Early voltage of only 2 to 4 V near 0.1 uA, even at L = 8 um. | Each side of the load mirror is a stack of eight 0.15/0.75 um segments on one gate, which gives about 7 dB more gain. |
| Long mirror stacks (16 um and more in all) put the mirror pole at 1 to 4 MHz, under 60 f0 on the 100 kHz band. | The stack's gate area grows with its length while gm stays fixed. | 6 um in all, in eight segments: the pole is at 7.7 MHz, 77 f0. |
| The mirror ratio came out at 0.75, BP and LP sat 20 to 50 mV off VCM and C read 3% high. | One internal node of the stack had the same name as d1, which shorted a diode segment. | Unique node names in the stack (md1 to md7, mo1 to mo7). |
| The capacitor correction for node loads was wrong by the same error. | It was sized from the loads of the broken cell. | Loads measured again on the corrected cell. C now reads 4.984 pF. |
| .noise stopped with "no data saved". | A `save` list came before the noise analysis. | The noise analysis runs before any save list. |
