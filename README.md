<!-- ===========================================================================
     README.md  Channel-select Gm-C filter of a BLE receiver baseband
     =========================================================================== -->

# ourwin-lpf

ourwin-lpf is the channel-select filter of one zero-IF baseband path (I or Q) of a Bluetooth Low
Energy receiver, on IHP SG13G2 with sg13_hv devices. It is a third-order, 0.5 dB-ripple Chebyshev
Gm-C lowpass with a 500 kHz cutoff and 10 dB of gain, supplied from 3.0 V to 3.6 V. Its
transconductors are pseudo-differential, with triode input devices whose drains a regulated cascode
holds at vprog, so that Gm = μCox(W/L)·vprog. A master-slave loop sets vprog from a 2 MHz clock and a
10 µA reference, so the cutoff holds over process, supply, temperature and capacitor spread.

The datasheet, with pins, characteristics, curves and application notes, is doc/datasheet.rst.

## 1. Block diagram

The signal path is at the bottom and the tuning master above it.

```
 clk, rst_n ─► lpf_phases (kit cells, vddd) ─► phase_drv (lvl_shift, ph1 latch) ─► ph1 ph2 ph3 pre
                    └─► tune_ready
 iref ─► bias ─► vbn, vbp, vcm, vtune0
          ┌──────────────────────── tune_master ─────────────────────────┐
          │ Ib2 ─► C_T pair (ph3 reset, ph1 charge for T1, ph2 share C_H)  │
          │ replica gm_unit (vcm ± ΔV/2) − Ib1 ─► ota_fc with C_I ─► vtune │─► follower ─► vprog
          └────────────────────────────────────────────────────────────────┘
 inp/inn ─► Gm1 (3 units) ─► node 1 (C1, Gm2) ─► Gm3 ─► node 2 (C2) ─► Gm5 ─► node 3 (C3, Gm6) ─► outp/outn
                  ▲───────────── Gm4 (node 2 to node 1) ──┘
```

## 2. Results

The table below gives the figures of a whole `.ci/run` on a clean clone at commit bb7e4c7
(`signoff run signoff/lpf.toml`, which ended SIGNOFF PASS), with the drawn array extracted with wiring R and C in every bench that holds it
and the other blocks as schematic netlists. The ac rows give each corner's nominal run, and the
mismatch and capacitor rows the span over their six seeds or their two capacitor points.

| Row | Limit | tt | ss_cold | ff_hot | Bench | State |
|---|---|---|---|---|---|---|
| cutoff | 470 to 530 kHz | 506.8 kHz | 509.4 kHz | 504.8 kHz | ac | met |
| cutoff_mismatch, six seeds | 470 to 530 kHz | 501.2 to 513.5 kHz | 501.6 to 520.5 kHz | 500.2 to 508.6 kHz | ac | met |
| cutoff_cap_spread, −20% and +20% C | 470 to 530 kHz | 505.2 to 507.6 kHz | 507.0 to 509.1 kHz | 504.3 to 505.6 kHz | ac | met |
| gain | 9 to 11 dB | 10.08 dB | 10.03 dB | 10.11 dB | ac | met |
| attenuation at 1.5 MHz | ≥ 26 dB | 34.83 dB | 34.69 dB | 34.91 dB | ac | met |
| noise, estimate from .noise with vtune held | ≤ 150 µV | 101.2 µV | 113.2 µV | 81.7 µV | ac | met |
| function, pass gain at 100 kHz | 9 to 11 dB | 9.94 dB | 9.92 dB | 9.95 dB | top | met |
| thd | ≤ −40 dB | −51.03 dB | −49.92 dB | −50.65 dB | top | met |
| thd_output_level | ≥ 1 Vpp | 1.130 Vpp | 1.127 Vpp | 1.132 Vpp | top | met |
| vtune_settling | ≤ 1% | 0.060% | 0.013% | 0.033% | top | met |
| supply_current | ≤ 2.4 mA | 1.85 mA | | | top | met |
| ota_gain, worst of three capacitor points | ≥ 60 dB | 62.5 dB | 62.6 dB | 62.2 dB | ota | met |
| ota_stability | ≥ 45° | 56.0° | 56.3° | 52.6° | ota | met |
| gm_loop_stability | ≥ 45° | 58.7° | 61.6° | 55.4° | gm | met |
| gm_headroom (own row) | ≥ 100 mV | 330 mV | 318 mV | 289 mV | gm | met |
| gm_triode (own row) | ≥ 100 mV | 348 mV | 484 mV | 161 mV | gm | met |
| cmfb_stability | ≥ 45° | 57.4° | 59.7° | 56.2° | cmfb | met |
| cm_release_high and low (own rows) | ≤ 50 mV | 18.9 mV | 26.9 mV | 9.9 mV | cmfb | met |
| ph1_window (own row) | 499 to 501 ns | 499.9 ns | 499.8 ns | 499.9 ns | phases | met |
| phase_gap (own row) | ≥ 20 ns | 247.0 ns | 247.0 ns | 246.4 ns | phases | met |
| model_agreement, model against transistors | ≤ 3% | 0.135% | 0.315% | 0.006% | model | met |
| model_cutoff (own row) | 470 to 530 kHz | 504.8 kHz | 506.5 kHz | 503.5 kHz | model | met |
| unit_gain_ratio (own row) | ≥ 200 | 467 | 308 | 672 | model | met |
| logic_bench, failures | 0 | 0 | | | logic | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | logic | met |
| flow_routing, violations | 0 | 0 | | | flow | met |
| flow_setup_slack, slow corner | ≥ 0 ns | 148.708 ns | | | flow | met |
| flow_hold_slack, fast corner | ≥ 0 ns | 0.176 ns | | | flow | met |
| array_match (gm_array) | ≤ 0.5% | 0.239% | 0.222% | 0.243% | gm_array | met |
| cutoff_tight_mismatch (stretch) | 485 to 515 kHz | 501.2 to 513.5 kHz | 501.6 to 520.5 kHz | 500.2 to 508.6 kHz | ac | missed at ss_cold seed 3 |
| im3, model (stretch) | ≤ −55 dBc | −40.8 dBc | −38.5 dBc | −41.6 dBc | model | missed |

The array's own configuration passes DRC and LVS, with an area of 5,298.7 µm² (111.7 µm by about 47
µm), and catches its planted layout fault by LVS. The planted booster fault is caught by
gm_loop_stability (−180° at every corner, on a copy), a wrong finger count in the sink half of the
tuning master's Ib2 by model_cutoff, and tune_ready a clock early by logic_bench. The ac bench holds
vtune one tuning cycle after tune_ready, or up to three 10 µs windows later while vtune still moves
by more than 0.1% over 10 µs, and its .ac and .noise run at that held, powered point with the logic
in a defined state; every run prints its operating point beside the transient's (design notes, held
operating point, hold time). The real-number model's cutoff lies within 0.4% of the transistors' at
every corner (design notes, real-number model). The phase logic's self-checking bench and its reset
test run in Icarus on the RTL and on the kit-cell netlist, and the stock ORFS flow routes it with
positive slack at the slow and fast corners (design notes, phase logic bench). `make crossings` has
run at all six crossings. ota_stability at ss_cold_high is missed there and stays open, and the ac
rows at ff_wcs are met once the hold follows tune_ready (design notes, crossing corners).

## 3. Commands

The main job builds the logic netlists and runs the whole IP at the typical corner, from supply-up
with the phase logic running and a 100 kHz tone, then prints its figures and writes the plot
`doc/top_tt.png`:

    make top

The tests of the project's own measurement scripts run with:

    make test

The real-number model takes its parameters from block runs at the typical corner and runs in
Icarus with the phase logic:

    make model

The phase logic's self-checking bench and reset test, and its stock ORFS flow at the slow and fast
corners, run with:

    make logic
    make flow

These commands install the Python packages that they use (numpy, pytest, matplotlib). The
sign-off needs `signoff`, which must be installed on the machine. `.ci/run` runs both commands,
draws the triode array (`make layout`, KLayout with the kit's PCells, GDS under build/), then runs
`signoff run signoff/gm_array.toml` and `signoff run signoff/lpf.toml`, and prints the open items
of `signoff/pending`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The curves of the datasheet are drawn into doc/ from a sign-off run folder (by default
build/signoff/lpf, which `signoff run` writes) with:

    make datasheet RUN=build/signoff/lpf

It fails when a record that it needs is missing or garbled, and the model bench's two-tone record
is one of them.

The phase logic is synthesised to the kit's cells (`make spice`). The phases bench runs those cells
as transistors with the level shifters and phase drivers at every corner. The top and ac benches run
the same gate netlist as XSPICE digital models (generated by `make xspice` into build/phases/), with
every analog block as transistors. With the cells as transistors the whole-IP transient stopped with
"timestep too small" at a clock edge (tt at 84.25 µs, ff_hot at 15.75 µs), and that item stays on
the pending list. d_cosim with Icarus was tried first for the ac bench: it stops with "time reversal
in Icarus Shim VPI" whenever ngspice rejects a time step after a clock edge, and its design cannot
restart for the .ac and .noise that follow. The design notes give the details.

The drawn array (`layout/gm_array.py`) replaces the schematic of gm_array in every bench of
`signoff/lpf.toml`, extracted with wiring R and C. Its own configuration holds DRC, LVS, its area
and the row array_match, and plants a swapped replica drain in the layout script, which LVS
catches. `make layout-plot` draws `doc/gm_array.png` (needs a Python with the klayout module).

The runs below are outside CI, and their results are in the design notes.

| Target | Runs |
|---|---|
| `make settle` | 400 µs of the top bench at each corner, vtune at 120 µs against its final value |
| `make clamp` | vtune started at the rail at each corner |
| `make presets` | rst_n released with the supply ramp, at 20 µs and at 60 µs, at tt |
| `make crossings` | ota, gm, cmfb, phases and one ac run at the crossing corners of `benches/sweeps.toml` |

In the clean-clone run above, one run took 6.6 to 8.2 minutes for the ac bench (27 runs, each held
at 68.75 µs), 13.6 to 13.9 for the top bench, 7.9 to 8.6 for the phases bench, 5.9 to 6.4 for the
cmfb bench, 2.2 to 3.7 for the ota bench and a few seconds for the gm bench, with eight runs at a
time on 8 cores. The specification's rows took 42 minutes, the planted faults 3 minutes, and the
whole `.ci/run` 46 minutes, within its hour but above the aim of 30; decks that did the same work
took 35 minutes in the run before, so the machine's speed moves it by about a quarter. The ac runs,
which simulate 69.5 µs of the whole IP each, make most of it (design notes, hold time). The whole-IP
runs take their transient at reltol 3e-4 with the KLU solver (design notes, step control and run
time of the sign-off).

## 4. Contents

The files of the IP are listed below.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, lpf_core.spice and lpf_top.spice above them |
| spice/lpf_phases.spice | kit-cell netlist of the phase logic, generated by `make spice` |
| rtl/lpf_phases.sv | phase logic |
| model/lpf_model.sv | real-number model of the filter and its tuning master |
| benches/ | ngspice decks, the loop-gain reader, the spectrum script, the cutoff finder, the model bench and its testbench, and the configuration of the runs outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the scripts, their inputs and the planted faults |
| scripts/ | netlist generators of the phase logic and the plot scripts |
| layout/ | KLayout script of the drawn triode array |
| flow/ | ORFS configuration, constraints and routed timing script of the phase logic |
| doc/ | datasheet and its generated curves, design review, design notes and the picture of the array's layout |
