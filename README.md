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

The table below gives the figures of a whole `.ci/run` on a clean clone at commit 544c36e
(`signoff run signoff/lpf.toml`, which ended SIGNOFF OPEN with thd_margin at ss_cold as its only
open item), with the drawn array extracted with its wiring capacitance in every bench that holds it
and the other blocks as schematic netlists. The ac rows give each corner's nominal run, and the
mismatch and capacitor rows the span over their six seeds or their two capacitor points.

| Row | Limit | tt | ss_cold | ff_hot | Bench | State |
|---|---|---|---|---|---|---|
| cutoff | 470 to 530 kHz | 500.7 kHz | 504.9 kHz | 496.7 kHz | ac | met |
| cutoff_mismatch, six seeds | 470 to 530 kHz | 500.4 to 509.6 kHz | 502.6 to 515.6 kHz | 496.6 to 503.7 kHz | ac | met |
| cutoff_3sigma, mean ± 3σ of the six seeds (own row) | 470 to 530 kHz | 493.9 to 513.8 kHz | 494.0 to 521.8 kHz | 491.2 to 508.0 kHz | ac | met |
| cutoff_cap_spread, −20% and +20% C | 470 to 530 kHz | 498.0 to 502.6 kHz | 501.4 to 505.8 kHz | 495.6 to 499.8 kHz | ac | met |
| cutoff_mismatch_low_cap, six seeds at −20% C (own row) | 470 to 530 kHz |  | 497.2 to 513.0 kHz |  | ac | met |
| gain | 9 to 11 dB | 10.02 dB | 9.98 dB | 10.05 dB | ac | met |
| attenuation at 1.5 MHz | ≥ 26 dB | 34.96 dB | 34.70 dB | 35.18 dB | ac | met |
| noise, estimate from .noise with vtune held | ≤ 150 µV | 67.2 µV | 61.6 µV | 71.5 µV | ac | met |
| noise_cap_spread, −20% and +20% C (own row) | ≤ 150 µV | 54.4 to 86.6 µV | 55.7 to 87.9 µV | 50.9 to 82.0 µV | ac | met |
| function, pass gain at 100 kHz | 9 to 11 dB | 9.84 dB | 9.82 dB | 9.85 dB | top | met |
| thd | ≤ −40 dB | −60.84 dB | −56.50 dB | −63.50 dB | top | met |
| thd_output_level | ≥ 1 Vpp | 1.117 Vpp | 1.115 Vpp | 1.119 Vpp | top | met |
| thd_margin, 20 dB inside the limit (own row) | ≤ −60 dB | −60.84 dB | −56.50 dB | −63.50 dB | top | missed, open item |
| vtune_settling | ≤ 1% | 0.143% | 0.011% | 0.060% | top | met |
| supply_current | ≤ 2.4 mA | 2.32 mA |  |  | top | met |
| vprog_peak, after the preset's release (own row) | ≤ 0.40 V | 0.255 V | 0.233 V | 0.342 V | top | met |
| im3_transistors, whole IP on transistors, tuning held (own row) | ≤ −55 dBc | −62.2 dBc |  |  | im3 | met |
| ota_gain, worst of three capacitor points | ≥ 60 dB | 64.2 dB | 63.7 dB | 64.9 dB | ota | met |
| ota_stability | ≥ 45° | 58.0° | 60.0° | 51.8° | ota | met |
| gm_loop_stability | ≥ 45° | 54.0° | 53.9° | 54.3° | gm | met |
| gm_headroom (own row) | ≥ 100 mV | 335 mV | 305 mV | 282 mV | gm | met |
| gm_triode (own row) | ≥ 100 mV | 296 mV | 341 mV | 248 mV | gm | met |
| cmfb_stability | ≥ 45° | 54.3° | 55.5° | 52.8° | cmfb | met |
| cm_release_high and low (own rows) | ≤ 50 mV | 11.5 mV | 10.0 mV | 13.4 mV | cmfb | met |
| ph1_window (own row) | 499 to 501 ns | 499.9 ns | 499.8 ns | 499.9 ns | phases | met |
| phase_gap (own row) | ≥ 20 ns | 247.0 ns | 247.0 ns | 246.4 ns | phases | met |
| pre_gap, pre falling to the next ph3 (own row) | ≥ 20 ns | 246.9 ns | 247.1 ns | 246.3 ns | phases | met |
| model_agreement, model against transistors | ≤ 3% | 1.016% | 1.327% | 0.696% | model | met |
| model_cutoff (own row) | 470 to 530 kHz | 495.2 kHz | 497.3 kHz | 492.5 kHz | model | met |
| unit_gain_ratio (own row) | ≥ 200 | 440 | 352 | 502 | model | met |
| logic_bench, failures | 0 | 0 |  |  | logic | met |
| logic_reset, outputs unknown after reset | 0 | 0 |  |  | logic | met |
| flow_routing, violations | 0 | 0 |  |  | flow | met |
| flow_setup_slack, slow corner | ≥ 0 ns | 148.706 ns |  |  | flow | met |
| flow_hold_slack, fast corner | ≥ 0 ns | 0.123 ns |  |  | flow | met |
| array_match (gm_array) | ≤ 0.5% | 0.238% | 0.222% | 0.242% | gm_array | met |
| cutoff_tight_mismatch (stretch) | 485 to 515 kHz | 500.4 to 509.6 kHz | 502.6 to 515.6 kHz | 496.6 to 503.7 kHz | ac | missed |
| im3, model (stretch) | ≤ −55 dBc | −51.1 dBc | −47.4 dBc | −55.2 dBc | model | missed |

The array's own configuration passes DRC and LVS, with an area of 6,888.3 µm² (133.3 µm by 51.7
µm), and catches its planted layout fault by LVS. The planted booster fault is caught by
gm_loop_stability (on a copy), a wrong finger count in the sink half of the
tuning master's Ib2 by model_cutoff, and tune_ready a clock early by logic_bench. The ac bench tunes
the tuning side alone from supply-up, with the filter's load on the shared lines lumped, takes vprog
39.75 µs after supply-up, once the loop has settled, or up to three 10 µs windows later while vtune
still moves by more than 0.1% over 10 µs, and solves the whole filter at that vprog for its .ac and .noise, with
the logic in a defined state. Every run prints its operating point beside the tuned point (design
notes, held operating point, hold time, tuning transient of the ac bench). The real-number model's cutoff lies within 1.4% of the transistors' at
every corner (design notes, real-number model). The phase logic's self-checking bench and its reset
test run in Icarus on the RTL and on the kit-cell netlist, and the stock ORFS flow routes it with
positive slack at the slow and fast corners (design notes, phase logic bench). `make crossings` has been run at all six crossings on the present design,
where every row is met (design notes, crossing corners).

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
`signoff/lpf.toml`, extracted with its wiring capacitance. Its own configuration adds the wiring
resistance and holds DRC, LVS, its area and the row array_match, and plants a swapped replica
drain in the layout script, which LVS catches. `make layout-plot` draws `doc/gm_array.png` (needs a Python with the klayout module).

The runs below are outside CI, and their results are in the design notes.

| Target | Runs |
|---|---|
| `make settle` | 400 µs of the top bench at each corner, vtune at 120 µs against its final value |
| `make clamp` | vtune started at the rail at each corner |
| `make presets` | rst_n released with the supply ramp, at 20 µs and at 60 µs, at tt |
| `make crossings` | ota, gm, cmfb, phases and one ac run at the crossing corners of `benches/sweeps.toml` |
| `make line-load` | the filter's capacitance on vprog, vbp, vcm and vbn at tt, lumped in the ac bench's tuning transient |
| `make im3` | the im3 bench, two tones of the whole IP on transistors, at ss_cold and ff_hot |
| `make distortion` | the distortion budget of the ladder at tt: node swings, each unit's share of HD3 and IM3, and the leading unit's mechanisms |

The clean-clone run above took 27.3 minutes for the whole `.ci/run` on 8 cores, with ac runs of
1.8 to 3.1 minutes, top runs of 14.5 to 15.1 minutes and the im3 run of 9.4 minutes (design notes,
top runs past their time-out, array extraction in the filter benches).

## 4. Contents

The files of the IP are listed below.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, lpf_core.spice and lpf_top.spice above them |
| spice/lpf_phases.spice | kit-cell netlist of the phase logic, generated by `make spice` |
| rtl/lpf_phases.sv | phase logic |
| model/lpf_model.sv | real-number model of the filter and its tuning master |
| benches/ | ngspice decks, the ac bench's driver and the ngspice runner that it shares with the model bench, the loop-gain reader, the spectrum script, the cutoff finder, the model bench and its testbench, and the configuration of the runs outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the scripts, their inputs and the planted faults |
| scripts/ | netlist generators of the phase logic and the plot scripts |
| layout/ | KLayout script of the drawn triode array |
| flow/ | ORFS configuration, constraints and routed timing script of the phase logic |
| doc/ | datasheet and its generated curves, design review, design notes and the picture of the array's layout |
