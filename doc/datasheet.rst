.. ==============================================================================
.. datasheet.rst  Datasheet of the channel-select filter
.. ==============================================================================

=====================================
ourwin-lpf channel-select Gm-C filter
=====================================

1. Description
==============

ourwin-lpf is the channel-select lowpass filter of one zero-IF baseband path (I or Q) of a
Bluetooth Low Energy receiver, built of sg13_hv devices and cap_cmim capacitors on IHP SG13G2. It
is a third-order Gm-C ladder with a 0.5 dB-ripple Chebyshev response, a −3 dB cutoff of 500 kHz
and 10 dB of gain. Every transconductor is pseudo-differential. Its input devices work in triode,
and a regulated cascode holds their drains at vprog through a 0.65 kΩ resistor, so that G follows
μCox(W/L)·vprog and the resistor's drop offsets most of the triode devices' own compression. A master-slave loop compares a replica
transconductor with switched capacitors clocked at 2 MHz and sets vprog, which holds the cutoff
over process, supply, temperature and capacitor spread with no trim.

The main features are listed below.

- Third-order 0.5 dB Chebyshev lowpass with its ripple edge near 428 kHz and −3 dB at 500 kHz
- 10 dB of gain, set by a Gm1 of three unit transconductors
- THD of −56.5 dB or better at 1.13 Vpp differential output and 100 kHz, −60 dB or better at tt
  and ff_hot
- IM3 of −62.2 dBc at tt on transistors for tones at 300 kHz and 400 kHz, 0.25 V each at the output,
  with the tuning held
- Automatic tuning from a 2 MHz clock and a 10 µA reference, with tune_ready asserted 130 clock
  periods after reset release
- vdda from 3.0 V to 3.6 V, vddd from 1.08 V to 1.32 V, −40 °C to 125 °C
- 2.32 mA from all supplies at the typical corner
- Triode input devices of all units in one drawn common-centroid array (gm_array), 6,888.3 µm²

2. Block diagram and pins
=========================

The signal path is drawn at the bottom and the tuning master above it. The phase logic runs at
vddd, and level shifters move its phases to vdda.

::

   clk, rst_n ─► lpf_phases ─► level shifters ─► ph1 ph2 ph3 pre
                      └─► tune_ready
   iref ─► bias ─► bias currents, vcm, vtune0
          ┌──────────────────────────── tuning master ──────────────────────────┐
          │ Ib2 ─► C_T pair ─► hold pair C_H ─► replica unit at vcm ± ΔV/2        │
          │ replica current − Ib1 ─► ota_fc with C_I ─► vtune ─► follower ─► vprog │
          └──────────────────────────────────────────────────────────────┬──────┘
                                                                         │ vprog to every unit
   inp, inn ─► Gm1 ─► node 1 ─► Gm3 ─► node 2 ─► Gm5 ─► node 3 ─► outp, outn
                      (C1, Gm2) ◄── Gm4 ──┘      (C2)    (C3, Gm6)

Gm1 is three units, Gm4 and Gm5 are two units each and every other transconductor is one unit, so
that node 2 swings about half as far as it would with one unit each (design notes, node scaling
of node 2).

The pins of lpf_top are listed in the table below.

.. list-table:: Table 1. Pins of lpf_top
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - vdda
     - supply
     - Analog supply, 3.0 V to 3.6 V
   * - vddd
     - supply
     - Logic supply of lpf_phases and the low side of the level shifters, 1.08 V to 1.32 V
   * - vss
     - ground
     - Common ground of both supplies
   * - iref
     - input
     - 10 µA reference current, sunk by a diode-connected hv NMOS
   * - clk
     - input
     - 2 MHz tuning clock at vddd levels
   * - rst_n
     - input
     - Active-low reset of the phase logic at vddd levels. It is synchronised inside the logic,
       and tune_ready rises on the 128th rising clock edge after the synchronised release, the
       130th after rst_n rises (the 131st when rst_n rises at an edge).
   * - inp, inn
     - input
     - Differential input, common mode at vcm
   * - outp, outn
     - output
     - Differential output, node 3 of the ladder
   * - vcm
     - output
     - Common-mode reference for the input driver, near 1.6 V at tt, buffered and decoupled by
       5.4 pF inside
   * - vtune
     - test
     - Output of the tuning integrator, left open in operation, held through a bench resistor
       for .ac and .noise
   * - tune_ready
     - output
     - Asserted at vddd level 130 clock periods after reset release (64.75 µs in the top bench at
       tt), and stays high

3. Electrical characteristics
=============================

The figures below come from the last whole sign-off run on a clean clone (`signoff run
signoff/lpf.toml` in `.ci/run`, at commit 544c36e), and every limit is the specification's unless
a row says that it is the design's own. Transistor figures are simulated with
the drawn gm_array extracted with its wiring capacitance and every other block as its schematic
netlist, which the tables call "schematic with extracted array". The array's own sign-off, with
its wiring resistance as well, gives array_match. The phase logic runs as XSPICE gates of
its synthesised netlist in the ac and top benches. The corners are given in the table below.

.. list-table:: Table 2. Corners
   :header-rows: 1
   :widths: 16 14 14 14 18 24

   * - Corner
     - Process
     - vdda
     - vddd
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - −40 °C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 125 °C
     - bcs

At every corner iref is 10 µA and clk is 2 MHz, the input is driven from 1 kΩ per side with its
common mode at vcm, and each output is loaded with 1 pF. Gains are taken between the input and
output pins. The ac bench tunes the tuning side from supply-up, with the filter's load on the shared
lines lumped, and takes vprog 39.75 µs after supply-up, once the loop has settled (or up to three 10 µs
windows later, while vtune still moves by more than 0.1% over 10 µs). It then solves the whole filter at that vprog
and runs its .ac and .noise at that powered point. The top bench runs the whole IP from supply-up with the loop
closed and a 100 kHz tone of 0.36 Vpp differential at the source. The ac rows give each corner's
nominal run, the mismatch rows the span over six fixed seeds, and the capacitor rows the span over
cap_cmim at −20% and +20% in filter and replica alike.

The characteristics of the filter are listed in the table below.

.. list-table:: Table 3. Filter characteristics
   :header-rows: 1
   :widths: 26 13 12 12 12 25

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench, netlist
   * - −3 dB cutoff (kHz)
     - 470 to 530
     - 500.7
     - 504.9
     - 496.7
     - ac, schematic with extracted array
   * - −3 dB cutoff, six mismatch seeds (kHz)
     - 470 to 530
     - 500.4 to 509.6
     - 502.6 to 515.6
     - 496.6 to 503.7
     - ac, schematic with extracted array
   * - −3 dB cutoff, cap_cmim −20% and +20% (kHz)
     - 470 to 530
     - 498.0 to 502.6
     - 501.4 to 505.8
     - 495.6 to 499.8
     - ac, schematic with extracted array
   * - Gain at 1 kHz (dB)
     - 9 to 11
     - 10.02
     - 9.98
     - 10.05
     - ac, schematic with extracted array
   * - Attenuation at 1.5 MHz against the gain at 1 kHz (dB)
     - ≥ 26
     - 34.96
     - 34.70
     - 35.18
     - ac, schematic with extracted array
   * - Input-referred noise, 1 kHz to 500 kHz, estimate from .noise with vtune held (µV rms)
     - ≤ 150
     - 67.2
     - 61.6
     - 71.5
     - ac, schematic with extracted array
   * - Gain at 100 kHz, tuned from supply-up (dB)
     - 9 to 11
     - 9.84
     - 9.82
     - 9.85
     - top, schematic with extracted array
   * - THD at 100 kHz, harmonics 2 to 10 (dB)
     - ≤ −40
     - −60.84
     - −56.50
     - −63.50
     - top, schematic with extracted array
   * - Output level of the THD row (Vpp differential)
     - ≥ 1
     - 1.117
     - 1.115
     - 1.119
     - top, schematic with extracted array
   * - vtune at 100 µs against 120 µs after supply-up (%)
     - ≤ 1
     - 0.143
     - 0.011
     - 0.060
     - top, schematic with extracted array
   * - Supply current, all supplies and iref, tuned (mA)
     - ≤ 2.4
     - 2.32
     - not a row
     - not a row
     - top, schematic with extracted array
   * - −3 dB cutoff of the model against the transistors (%)
     - ≤ 3
     - 1.016
     - 1.327
     - 0.696
     - model, model against schematic with extracted array
   * - IM3, tones at 300 kHz and 400 kHz, 1 Vpp combined output (dBc), stretch
     - ≤ −55
     - −51.1
     - −47.4
     - −55.2
     - model, model
   * - IM3 of the whole IP on transistors, same tones, tuning held (dBc), the design's own row at tt
     - ≤ −55
     - −62.2
     - −57.7
     - −65.8
     - im3, schematic with extracted array (ss_cold and ff_hot by `make im3`, commit 6eed270)
   * - −3 dB cutoff within ±3%, six mismatch seeds (kHz), stretch
     - 485 to 515
     - 500.4 to 509.6
     - 502.6 to 515.6
     - 496.6 to 503.7
     - ac, schematic with extracted array

The noise figure is an estimate, because ngspice has no periodic noise analysis and the clocked
tuning master is held still for it. The source resistors are noiseless in that run, so the figure
is the filter's own. The noise is also judged at cap_cmim −20% and +20% (row noise_cap_spread). In the
run behind Table 3 and Figure 1 (ac bench, schematic with extracted array) the two capacitor points
read 54.4 to 86.6 µV at tt, 55.7 to 87.9 µV at ss_cold and 50.9 to 82.0 µV at ff_hot. The highest,
87.9 µV, is at ss_cold with −20% C, where less capacitance tunes vprog lower and the boosters' noise
reaches the drain current with the larger gain (V_ov − vprog)/vprog.

The loops and blocks inside the filter are characterised by the rows below. The ota, gm and cmfb
benches find their corner's tuned vprog themselves and give the worst of three capacitor points
(−20%, nominal and +20% cap_cmim).

.. list-table:: Table 4. Internal loops and blocks
   :header-rows: 1
   :widths: 30 13 12 12 12 21

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench, netlist
   * - Gain of the tuning amplifier ota_fc (dB)
     - ≥ 60
     - 64.2
     - 63.7
     - 64.9
     - ota, schematic with extracted array
   * - Phase margin of ota_fc in the tuning loop (°)
     - ≥ 45
     - 58.0
     - 60.0
     - 51.8
     - ota, schematic with extracted array
   * - Phase margin of the regulated cascode (°)
     - ≥ 45
     - 54.0
     - 53.9
     - 54.3
     - gm, schematic
   * - Saturation margin of boosters, cascodes and sources (mV)
     - ≥ 100 (own row)
     - 335
     - 305
     - 282
     - gm, schematic
   * - Triode margin of the input devices (mV)
     - ≥ 100 (own row)
     - 296
     - 341
     - 248
     - gm, schematic
   * - Phase margin of the CMFB, worst node (°)
     - ≥ 45
     - 54.3
     - 55.5
     - 52.8
     - cmfb, schematic with extracted array
   * - Common-mode error 20 µs after release from the rails (mV)
     - ≤ 50 (own row)
     - 19.0
     - 26.9
     - 9.9
     - cmfb, schematic with extracted array
   * - ph1 window (ns)
     - 499 to 501 (own row)
     - 499.9
     - 499.8
     - 499.9
     - phases, schematic (kit cells as transistors)
   * - Gap between phases (ns)
     - ≥ 20 (own row)
     - 247.0
     - 247.0
     - 246.4
     - phases, schematic (kit cells as transistors)
   * - Match of the array's devices (%)
     - ≤ 0.5 (own row)
     - 0.239
     - 0.222
     - 0.243
     - gm_array, extracted layout
   * - −3 dB cutoff of the real-number model, tuned by its own master (kHz)
     - 470 to 530 (own row)
     - 495.2
     - 497.3
     - 492.5
     - model, model
   * - Least G/go of a Gm1 unit and a plain unit at the master's balance point
     - ≥ 200 (own row)
     - 440
     - 352
     - 502
     - model, schematic

The phase logic and its flow are judged by the rows below, each at one corner. The logic bench and
the reset test run in Icarus at zero delay, where no process corner applies, and the flow times its
own slow and fast Liberty corners with a 5% derate.

.. list-table:: Table 4a. Phase logic
   :header-rows: 1
   :widths: 44 14 14 28

   * - Parameter
     - Limit
     - Value
     - Bench, netlist
   * - Failed checks of the self-checking logic bench
     - 0
     - 0
     - logic, RTL and kit-cell netlist, with the model on the outputs
   * - Outputs at X or Z after reset
     - 0
     - 0
     - logic, RTL and kit-cell netlist
   * - Routing violations after detailed routing
     - 0
     - 0
     - flow, routed lpf_phases
   * - Setup slack, slow corner (ns)
     - ≥ 0
     - 148.708
     - flow, routed with extracted parasitics
   * - Hold slack, fast corner (ns)
     - ≥ 0
     - 0.176
     - flow, routed with extracted parasitics

The gm bench builds one unit from its leaf cells with plain triode devices of the array's size,
so that the booster loop can be opened, and holds no gm_array. The array's own configuration
gives zero DRC errors, an LVS match and an area of 6,888.3 µm² (133.3 µm by 51.7 µm).

4. Typical curves
=================

Figures 1 to 4 are generated files. `make datasheet RUN=folder` draws them from a sign-off run
folder (by default build/signoff/lpf, the last `signoff run`) with `scripts/plot_datasheet.py`.
Each picture prints under the plot the run that it was drawn from; those below and Tables 3 to 4a
come from the same clean-clone run. The generator stops with an error when a record that it draws
is missing.

.. figure:: datasheet_response.png

   Figure 1. Differential gain from the input pins to the output pins, ac bench at tt, ss_cold and
   ff_hot, each at its own cap_cmim (solid), at −20% (dashed) and at +20% (dotted), schematic with
   extracted array, whole filter at the vprog that its tuning side reaches 39.75 µs after
   supply-up, or later while vtune still moves.

.. figure:: datasheet_thd.png

   Figure 2. Differential output and input for a 100 kHz tone, and the output spectrum over the
   five periods from 70 µs on which THD is read, top bench at tt, schematic with extracted array.

.. figure:: datasheet_vtune.png

   Figure 3. vtune (solid) and vprog (dashed) from supply-up, and vtune against its value at
   120 µs, top bench at tt, ss_cold and ff_hot, schematic with extracted array. The shaded band is
   the ±1% of the settling row, which is read at 100 µs. The spikes are the ripple of each tuning
   cycle of 2 µs.

.. figure:: datasheet_two_tone.png

   Figure 4. Output spectra for tones at 300 kHz and 400 kHz of 0.25 V each at the output, each
   over its bench's whole record: the whole IP on transistors from 75 µs to 115 µs with the clock
   stopped and the tuning held (im3 bench at tt, schematic with extracted array) beside the
   real-number model (model bench at tt, model).
   The IM3 products fall at 200 kHz and 500 kHz. The model leaves out the nodes' common mode,
   which cancels part of the units' cubic on transistors.

.. figure:: gm_array.png

   Figure 5. Layout of gm_array, drawn from the GDS of `make layout` by `make layout-plot`. The
   replica holds the four centre fingers, and a ring of dummies and a ring of substrate ties
   surround the array.

5. Application
==============

5.1 Driver and load
-------------------

The input must be driven differentially with its common mode taken from vcm, from a source
resistance like that of the benches (section 3). The gains are read at the pins, so the source
resistance does not enter them. vcm is a reference and not a supply, because its buffer has a
20 µA tail and the common mode of every unit is built on it. The benches read vcm through a buffer
that draws no current, and a DC load on the pin has not been simulated. At tt, 0.36 Vpp
differential at the source gives 1.13 Vpp differential at the output.

Each output is node 3 of the ladder, a high-impedance node terminated by Gm6 (about 25 kΩ
differential). The load of the benches, which stands for the next stage's input, is counted in
the drawn value of C3. A different capacitive load therefore moves the real pole, and a resistive
load must stay far above 25 kΩ to avoid a loss of gain. clk must run and rst_n must be released
before the filter is used, and the output is valid once tune_ready is asserted.

5.2 I and Q pair
----------------

An I and Q receiver uses two instances of lpf_top, each with its own tuning master. The two
instances can share vdda, vddd, vss, clk and rst_n, because clk and rst_n drive only gate inputs
of lpf_phases. Each instance needs its own 10 µA reference on iref, because iref feeds a
diode-connected device in each bias block and two tied diodes would split one current by their
mismatch. Each instance gives its own vcm to its own driver, and its own tune_ready. The
cutoffs of the two paths differ by the mismatch spread of Table 3, which sets the I and Q gain and
phase imbalance. The pair itself has not been simulated.

6. Open items
=============

The items below are not met or not covered by a row. Each stands on the pending list of the
sign-off until it is closed.

.. list-table:: Table 5. Open items
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - Kit cells as transistors in the whole IP
     - The ac and top benches run the phase logic as XSPICE gates. With the kit cells as
       transistors the whole-IP transient stops with "timestep too small" at a clock edge (tt at
       84.25 µs, ff_hot at 15.75 µs). The phases bench runs the cells as transistors with their
       drivers at every corner.
   * - IM3 at 300 kHz and 400 kHz (stretch)
     - The model reads −51.2 and −47.4 dBc at tt and ss_cold against −55 dBc (Table 3). It has no
       node common mode, which cancels part of the units' cubic on transistors, where the im3
       bench reads −62.2 dBc at tt with the tuning held. The stretch row gates nothing.
   * - THD margin at ss_cold
     - The design's own row of −60 dB reads −56.5 dB at ss_cold (Table 3). More degeneration
       meets it there by 0.07 dB, less than the 0.45 dB by which step control alone moves THD,
       with 2.38 mA of supply current at tt.
   * - Cutoff within ±3% with mismatch (stretch)
     - Sample 5 at ss_cold gives 515.6 kHz, inside the binding ±6% but outside ±3% (Table 3).
       The stretch row gates nothing.
