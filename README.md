# disgmc

disgmc is a sixth-order Gm-C band-pass filter that turns a 40 mVpp square wave into a sine of about
25 mV peak at 20, 50 or 100 kHz. It is the excitation source of a wearable bioimpedance front end, on
IHP SG13G2 (sg13_lv MOS, cap_cmim, rhigh) at 1.08 to 1.32 V and 0 to 70 C. Three identical two-integrator
biquads with Q = 2 and unity gain at f0 do the filtering. Their gm is not trimmed. A switched-capacitor
tuning master compares a replica gm cell with a capacitor Cc clocked at 1 MHz and sets the shared tail
bias BIASP, which every filter cell copies 1:1, so that f0 = fCLK·Cc/(2πC). BAND[1:0] selects Cc from a
2 : 5 : 10 bank. The design follows "A Design of Bandpass Filter for Body Composition Analyzer"
(sections II.1 and II.2).

```
        BAND[1:0]  EN  CLK                   VREF   VCM
            |      |    |                      |      |
      +-----v------v----v----+  SEL_MID,SEL_HI  +-v------v--------------------------------+
      | control (SV, cells)  |----------------->| sc_bank --> X <-- replica (2 units,     |
      | decode, sync, CHOP,  |  CHOP, PRESET    |    ^        |        chopped, drains at |
      | PRESET, READY        |----------------->|  nonoverlap  Chold 20 pF       VCM)      |
      +----------------------+                  |  integrator (Cint 2/3/4 pF)             |
            | READY                             |  -> smoothing -> Mctl -> diode (4 units) |
            v                                   +---------------------------|------------+
                                                                            | BIASP, tails 1:1
 IN --10k--> [ biquad 1 ] --> [ biquad 2 ] --> [ biquad 3 ] --> OUT (2 pF)
```

## Blocks

One block a file in `cells/`, each a hand-written SPICE subcircuit with the reason for each size beside
the device. The control logic is SystemVerilog in `rtl/`, synthesised by Yosys onto the kit's standard
cells; `cells/control.spice` is generated from it by `scripts/synth_control.sh` and says so.

| block | file | contents |
|---|---|---|
| gm_cell | cells/gm_cell.spice | PMOS-input five-transistor OTA, unit tail PMOS 1/4 um on BIASP, load mirror of stacked short NMOS |
| biquad, filter | cells/biquad.spice, cells/filter.spice | four functions a section (input, damping, two integrators of two units), two cap_cmim; three sections in cascade |
| sc_bank | cells/sc_bank.spice | stray-insensitive switched-capacitor resistor, Cc = 2, 5 or 10 units of 0.314 pF |
| nonoverlap | cells/nonoverlap.spice | two-phase non-overlapping clock from CLK, gated by run |
| replica | cells/replica.spice | two gm units chopped at fCLK/2, both drains held at VCM |
| integrator | cells/integrator.spice | PMOS-input OTA with cascode mirror, Cint switched with the bank, Chold 20 pF |
| smoothing | cells/smoothing.spice | rhigh and cap_cmim low-pass |
| bias_ref | cells/bias_ref.spice | Mctl, four-unit BIASP diode, preset to the 20 kHz lock point, power-down pull-up |
| master | cells/master.spice | the tuning loop |
| control | rtl/control.sv, cells/control.spice | EN and BAND synchronisers, decode, CHOP, PRESET, READY |
| disgmc | cells/disgmc.spice | top level |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | enable, active high; low powers everything down |
| BAND[1:0] | in | 00 = 20 kHz, 01 = 50 kHz, 10 and 11 = 100 kHz |
| CLK | in | 1 MHz tuning clock |
| VREF | in | VCM + 25 mV = 0.475 V |
| VCM | in | 0.45 V common mode |
| IN | in | 40 mVpp square wave about VCM, synchronous with CLK |
| OUT | out | sine about VCM, drives 2 pF |
| READY | out | high 128, 256 or 512 cycles after preset on the 100, 50 or 20 kHz band |

## Results

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45,
Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

The main job, the whole circuit at typical on the 100 kHz band (THD, gain and supply current) and the
held filter's f0 and gain on every band:

    make typical

The tests, as CI runs them (netlist rebuilt from the RTL and compared, measurement tests, the logic
testbench, then `signoff run` on every configuration in `signoff/`):

    make ci

`.ci/run` installs the Debian packages that these use and calls `make ci`.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/cpu_time.md`: simulation cost of each bench, and how the bench lengths were set from it.
