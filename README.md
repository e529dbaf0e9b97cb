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

Every figure below comes from the schematic (no layout is drawn yet) and was printed by the last whole
`signoff run signoff/disgmc.toml`, run by `.ci/run` on a clean clone (its `spec/values.csv`). Corners:
tt is 1.2 V and 27 C, slow_cold is ss at 1.08 V and 0 C with wcs passives, fast_hot is ff at 1.32 V and
70 C with bcs passives. "Open" rows are in `signoff/pending` with their reasons.

| row | figure | limit | tt | worst corner | status |
|---|---|---|---|---|---|
| thd_100k | thd.thd_db | at most -40 dB | not measured | not measured | open: the whole-circuit transient stops inside the standard-cell logic |
| function_typ | bands.thd_worst_db | at most -40 dB | not measured | (tt only) | open, as thd_100k |
| function_corners | from_enable.thd_db | at most -40 dB | not measured | not measured | open, as thd_100k |
| supply_current | thd.idd_ua | at most 11 uA | not measured | (tt only) | open, as thd_100k |
| f0_100k_typ | f0.err_100k_pct | at most 3% | 3.23% | (tt only) | open |
| f0_20k | f0.err_20k_pct | at most 8% | 6.34% | 6.34% (tt) | met |
| f0_50k | f0.err_50k_pct | at most 8% | 2.64% | 13.4% (slow_cold) | open: corners |
| f0_100k | f0.err_100k_pct | at most 8% | 3.23% | 32.7% (slow_cold) | open: corners |
| f0_20k_mismatch | f0.err_20k_pct, 10 samples | at most 10% | | 12.3% (sample 2) | open |
| f0_50k_mismatch | f0.err_50k_pct, 10 samples | at most 10% | | 6.39% (sample 2) | met |
| f0_100k_mismatch | f0.err_100k_pct, 10 samples | at most 10% | | 6.63% (sample 3) | met |
| gain_100k | f0.gain_100k_db | -2 to +1 dB | -0.34 dB | -0.36 dB (fast_hot) | met |
| lock_settle | lock.settle_us, 1.08 and 1.32 V | at most 100 us | 86.5 us | 87.5 us (tt 1.08 V, slow_cold 1.32 V) | met |
| lock_overshoot | lock.overshoot_pct | at most 20% | 3.51% | 3.54% (slow_cold) | met |
| noise | noise.vrms_uv | at most 300 uVrms | 207 uV | 227 uV (fast_hot) | met (.noise estimate, switches held) |
| noise_stretch | noise.vrms_uv | at most 200 uVrms | 207 uV | 227 uV (fast_hot) | stretch, missed |
| replica_swap_charge | master_chop.swap_pct | at most 5% | 2.93% | 5.43% (fast_hot) | open (a row of our own) |
| model_f0, model_thd_20k | model | at most 2%, -46 dB | | | open: model not built |
| logic_bench, logic_reset | logic | 0 | | | open: not built |
| flow_violations, flow_setup, flow_hold | flow | 0, at least 0 ns | | | open: not built |

Block figures at typical, printed by the block benches while the blocks were designed (schematic):

| figure | value | bench |
|---|---|---|
| section Q, each of the three, bench bias | 1.977 | biquad |
| section peak gain | -0.12 dB | biquad |
| unit tail for f0 = 100 kHz, bench bias | 238 nA | biquad |
| locked unit tail, 20 / 50 / 100 kHz | 26 / 85 / 225 nA | lock |
| tail ripple, worst band | 1.68% peak to peak | lock |
| X - VCM at the end of phi2, worst band | 3.1 mV | lock |
| control logic supply current, running | 0.74 to 0.83 uA | control |

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45,
Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

The main job, the whole circuit at typical on the 100 kHz band (THD, gain and supply current) and the
held filter's f0 and gain on every band:

    make typical

At present the f0 bench gives its figures and the thd bench then stops with ngspice's "timestep too
small" inside the standard-cell logic (see `doc/failures.md`), so the command ends with an error.

The tests, as CI runs them (netlist rebuilt from the RTL and compared, measurement tests, the logic
testbench, then `signoff run` on every configuration in `signoff/`):

    make ci

`.ci/run` installs the Debian packages that these use and calls `make ci`.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/cpu_time.md`: simulation cost of each bench, and how the bench lengths were set from it.
