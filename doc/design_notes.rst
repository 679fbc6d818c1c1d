.. ==============================================================================
.. design_notes.rst  Design failures met on the filter and their fixes
.. ==============================================================================

============
Design notes
============

1. Failures and fixes
=====================

Each failure below was met while the first cut of the filter was brought up at the typical corner.
The entry names the bench and corner that showed it.

1.1 CMFB loop gain read through an inductor break
-------------------------------------------------

The cmfb bench first opened each CMFB loop with a 1 GH inductor and a 1 F injection capacitor. The
ladder's plain operating point does not converge, ngspice falls back to a transient operating
point, and the huge inductor and capacitor never settle in it. At tt every node was left near
3 V and the loop gains read about -120 dB. With the loops closed by 0 V sources the same fallback
finds the normal point. The loops are now probed with Tian's method (a series voltage and a shunt
current at the cmfb output, one .ac run each), which keeps the loop closed at DC and the loading
exact. A series voltage alone is not enough, because the cmfb output is a high-impedance node, and
it read a spurious loop gain of +5 dB above 100 MHz.

1.2 Node 2's open loop holds a right-half-plane pole
----------------------------------------------------

With the node 2 CMFB opened, the positive Gm3 and Gm4 common-mode loop has a gain above unity, so
the loop gain starts at about -63 (36 dB, 180 degrees) at tt and the loop-gain reader first took it
for positive feedback. The reader now takes a list of loops whose open loop has one real
right-half-plane pole. For those it checks that T starts below -1 and that the Nyquist plot circles
-1 once counter-clockwise, and it reads the margin at the unity crossing.

1.3 CMFB phase margin below 45 degrees
--------------------------------------

With pairs of w = 10 µm, l = 1 µm a unit, the node 1 CMFB loop crossed at 34 MHz with 42 degrees
(cmfb bench, tt). The second pole is the cmfb output, a diode of 2.5 µA a unit. Doubling the
grounded node capacitance only brought 48 degrees. The pairs are now w = 4 µm, l = 2 µm a unit,
which gives 59, 63 and 80 degrees at nodes 1, 2 and 3 at tt, 66, 64 and 89 at ss_cold and
52, 60 and 72 at ff_hot.

1.4 Common-mode latch after an overload
---------------------------------------

At ss_cold the ladder stayed latched with node 2 1.3 V above vcm and node 1 0.15 V below it after
both had been forced apart for 1.9 µs (cmfb bench, release case a). Gm3, with its gates at node 1,
sinks less than node 2's main source, which the CMFB cannot cut. A common-mode catch was added to
every cmfb (see the design review, case S1). Both release cases now end within 11 mV of the
normal common mode at every corner.

1.5 Timestep too small at the clock edges
-----------------------------------------

The phase logic as kit cells and the phase drivers, simulated together, stopped with "timestep too
small" a few nanoseconds after a clock edge (phases bench, tt, at 14.0 µs), while each part ran
alone. Looser or tighter tolerances, gear order 2, trapezoidal integration, a shunt resistance,
more iterations a time point, pivot settings, a smooth clock and the KLU solver all still stopped,
some later and some earlier. With the logic as XSPICE gates the ac bench stopped the same way, and
ngspice then named the input inverter of the ph3 level shifter, an hv pair at vddd that is barely
on at 1.2 V and switches slowly. Three changes let the runs through at tt. The input inverter of
lvl_shift now uses core devices, like the logic that drives it. Every bench runs with a gmin of
0.1 nS. The benches with the kit cells add 10 fF to every node (cshunt), since the kit's cell
netlists carry no wiring. The cshunt does not help the ac bench, which has no kit cells, and is
left out there. With these changes the phases bench runs the cells and drivers at every corner.
The whole IP with the cells as transistors still stopped at a clock edge (top bench, tt at 84.25 µs
with reltol 1e-3, ff_hot at 15.75 µs), so the top bench now runs the logic as XSPICE gates like the
ac bench, and the transistor cells in the whole IP stay on the pending list. The top bench with XSPICE gates
runs through at tt but still stops at ff_hot, at 6.5 µs on a bridge output of the logic (ph3_logic),
so the rows of the top bench other than those at tt alone stay open.

1.6 d_cosim on a transient with rejected steps
----------------------------------------------

The ac bench first ran the RTL of the phase logic through d_cosim with Icarus. Every run stopped
with "time reversal in Icarus Shim VPI" whenever ngspice rejected a time step after a clock edge,
and the Icarus design cannot restart for the .ac and .noise that follow. The ac bench now runs the
same synthesised gate netlist as XSPICE digital models (d_lut tables from the kit's Liberty
functions and d_dff flip-flops), which take part in ngspice's step rejection.

1.7 Top bench input twice its size
----------------------------------

The first top run at tt drove ±0.18 V on each input instead of ±0.09 V, which gave 0.72 Vpp
differential at the pins, 2.15 Vpp at the output and a THD of -17.5 dB (HD3 -18.4 dB). The driver
gains are now ±0.5, so the source is 0.36 Vpp differential as planned.

1.8 Booster fault read as a missing figure
------------------------------------------

With the booster's inputs swapped, the unit latches and the booster loop has no gain above unity.
The loop-gain reader first stopped on that, which voids every figure of the gm bench. It now reads
such a loop as -180 degrees, a loop that does not regulate, and the gm bench's saturation margins
show the latch too.

1.9 Run time of the whole-IP benches
------------------------------------

A whole sign-off took 67 minutes on 8 cores, over its limit of 60. One ac run took about 8 minutes
at tt, and the top run took about 40 minutes at ss_cold. ngspice's run statistics (`rusage all`)
gave two causes. With any XSPICE device in the circuit, ngspice lowers the truncation-error factor
trtol from 7 to 1 for the whole circuit, so every analog node took steps far shorter than it needs.
At ss_cold the sparse solver also made 19,896 fill-ins against 2,279 at tt, and one factorisation
took about twenty times longer. A pivot tolerance lowered from 1e-13 to 1e-15 brought the fill-in
back to 2,301, so a few nodes there have almost no conductance.

The ac and top benches now set trtol back to 7 (`set xtrtol=7`), reltol back to ngspice's default
of 1e-3 (the project's option is 1e-4), and a shunt of 1 TΩ from every node to ground
(`rshunt=1e12`), which keeps the fill-in at 2,283 at ss_cold. The shunt draws about 1.5 pA at vcm,
against 3.3 µA in Ib2, the smallest current that it meets. The lowered pivot tolerance was tried
first, and one ac run at ss_cold with the capacitors at −20% then stopped with "timestep too small"
at 1.35 µs. The runs below compare the settings. Each is an own ngspice run of the deck that
`signoff sim` wrote, on the schematic, with the logic as XSPICE gates.

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 34

   * - Bench and corner
     - Settings
     - Minutes
     - Figures
   * - ac, tt
     - trtol 1, reltol 1e-4 (before)
     - 8.3
     - vtune 0.93093 V at the hold
   * - ac, tt
     - trtol 7, reltol 1e-4
     - 5.0
     - vtune 0.93042 V at the hold
   * - ac, tt
     - trtol 7, reltol 1e-3
     - 2.4
     - vtune 0.93072 V at the hold
   * - top, tt
     - trtol 1, reltol 1e-4 (before, the run of the first whole circuit)
     - 12
     - THD −49.3 dB, 1.055 Vpp, pass 9.34 dB, t1 500.2 ns, vtune error 0.041%, 1.70 mA
   * - top, tt
     - trtol 7, reltol 1e-3, shunt
     - 4.0
     - THD −49.38 dB, 1.055 Vpp, pass 9.34 dB, t1 499.9 ns, vtune error 0.006%, 1.70 mA
   * - top, ss_cold
     - trtol 1, reltol 1e-4 (before)
     - 43
     - THD −47.76 dB, 1.054 Vpp, pass 9.33 dB, t1 499.4 ns, vtune error 0.012%, 1.86 mA
   * - top, ss_cold
     - trtol 7, reltol 1e-3
     - 14.3
     - THD −47.75 dB, t1 500.0 ns, vtune error 0.009%, 1.86 mA
   * - top, ss_cold
     - trtol 7, reltol 1e-3, shunt
     - 3.9
     - THD −47.75 dB, 1.054 Vpp, pass 9.33 dB, t1 500.0 ns, vtune error 0.008%, 1.86 mA
   * - top, ff_hot
     - trtol 1, reltol 1e-4 (before)
     - 
     - stopped with "timestep too small" at 6.5 µs
   * - top, ff_hot
     - trtol 7, reltol 1e-3, shunt
     - 4.0
     - THD −49.55 dB, 1.056 Vpp, pass 9.35 dB, t1 499.6 ns, vtune error 0.094%, 1.52 mA

The tuned vtune moves by less than 0.06% between the settings, less than its own drift of 0.11%
over the 10 µs before the hold in the run before. The ff_hot top run, which stopped before, now
runs through. These runs were made before the wire loads of note 1.10.

1.10 Level shifters at power-up
-------------------------------

With the step control of note 1.9, the ac run at tt stopped with "timestep too small" at 0.48 µs
(ngspice named node iref), while vdda was still ramping. The saved nodes showed the cross-coupled
pairs of the ph2 and ph3 shifters flipping in that step, with nothing but gate capacitance on
their nets. Every net of lvl_shift now carries an estimated wire load (2 fF to 5 fF), and the
same run and the ac run at ss_cold with the capacitors at −20% run through. Estimated loads on the
other blocks' internal nets are not added yet.

The whole sign-off of the clean-clone CI run still had 2 of its 27 ac runs stop in the same way,
tt seed 3 at 0.48 µs and tt with the capacitors at +20% at 1.39 µs, again naming node iref while
the ph2 and ph3 shifters flipped. Both decks ran past 4 µs after any one of these changes: 10 pF
instead of 1 pF at iref, trtol 3, reltol 1e-4, a shunt of 10 GΩ, or no shunt. A stop that any
small change of the step sequence removes is not a fault of those two cases alone, so none of
these changes was kept. The cause is not found yet. The estimated loads on every other internal
net (design review, R11) come next, and the ac rows stay open until then.

1.11 Held operating point of the ac bench
-----------------------------------------

The .ac and .noise ran on an unpowered filter, because the supplies, iref and rst_n were PWL
sources with no dc value (design review, R10). With dc values the plain operating point still
failed. XSPICE flip-flops enter every operating point in their reset state, which asserts pre, and
with pre asserted Newton did not converge even with nodesets of all 417 nodes taken from the
transient. ngspice's transient fallback then ran the PWL sources at their first value, 0 V, and
returned an unpowered circuit again.

The bench now sets the logic's output bridges low for the held point, which is the state between
ph3 and ph1 of every tuning cycle. The supplies are made flat at their running values and the point
is taken from a 40 µs transient with a 5 µs supply ramp and steps of at most 10 ns (with 100 ns it
stopped with "timestep too small" at tt with +20% C). After 40 µs the vprog lag network is still
about 3 mV from its final value at tt with +20% C, so the held vtune is trimmed once by the vprog
error and the point is taken again. Every run prints vprog, vcm, the three node common modes and
i(vdda) against their averages over the last tuning cycle of the transient, and prints no figure
when vprog differs by more than 1 mV or a common mode by more than 10 mV. i(vdda) differs by about
0.15 mA, because the switch-isolated C_T and C_H nodes settle on leakage in the held point, which
leaves the replica's output at a rail. The filter path does not see them.

ngspice's integrated input noise read NaN at every nominal run. Without mismatch every common-mode
device adds exactly nothing to the differential output, and the power-law integration takes the
logarithm of zero. The bench integrates the squared spectrum itself.

1.12 Power-up stops at iref
---------------------------

The ac decks that stopped at power-up with "timestep too small" at node iref (note 1.10) had a
bench reference of a full 10 µA into an unpowered bias diode, which lifted iref and vbn to 1.05 V
while vdda was at 0 V. iref now ramps with vdda. With the estimated loads of every block (design
review, R11) the decks stopped again at clock edges, first with the XSPICE output bridges at
0.2 ns edges and then, after the bridges were given 1 ns edges, with a step limit of 20 ns (two of
three decks at tt, at 0.97 µs and 6.4 µs). The ac bench now uses the top bench's 10 ns limit, and
both decks run through. A short between iref and vbn in place of xrbn did not remove the stop at
tt with +20% C, so the resistor is not its cause. The stop is still a matter of the step sequence
near a clock edge, and the ac runs of the CI run show whether any deck still meets it.

1.13 Booster offset and DC gain
-------------------------------

A booster's input offset is an error of V_DS in its triode device. In the replica it reaches the
tuned current with the factor (V_ov − vprog)/vprog and sets the cutoff (design review, R12). The
booster pair is now 40u/4u in four fingers and its mirror 4u/8u, for about 0.58 mV σ against about
2 mV before, in every unit and the replica alike. The compensation capacitor was doubled to 0.3 pF,
because the larger devices put the mirror's pole-zero pair near the booster loop's crossover (48.7°
at tt with a 4u/16u mirror and 0.15 pF). Ib2 is four fingers of 2u/32u, and every copy of the local
reference is built of the same finger. The nominal DC gain was 20·log 3 less the finite-G/go loss,
near 9.4 dB. Gm1's six triode devices are 10.7 µm wide instead of 10 µm, with their units' main
sources scaled to 64.2 µm, which centres the gain near 10 dB (top bench at tt: 9.93 dB at 100 kHz,
schematic). Without the scaled main sources node 1 sat 52 mV below vcm.

The hand budget of the replica's input-referred offset is given in the table below, at tt with
vcm 1.60 V, vprog 0.205 V and ΔV 0.518 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Devices
     - Input-referred σ (mV)
   * - Boosters (0.58 mV each, factor 4.75 on side p and 2.15 on side n)
     - 2 × 40u/4u PMOS, 2 × 4u/8u NMOS
     - 3.0
   * - Triode pair threshold
     - 2 × 10u/4u
     - 1.57
   * - Triode pair current factor
     - 2 × 10u/4u
     - 0.8
   * - Side mirror
     - 2 × 160u/3u PMOS
     - 1.3
   * - Ib1/Ib2 ratio
     - 48 and 4 fingers of 2u/32u
     - 0.8
   * - Total (root sum of squares)
     -
     - 3.8

The cutoff error is v_os/ΔV, so 3.8 mV is 0.73% at one σ and 2.2% at 3σ, against 2.9 mV (1.7%) in
the plan's budget. The boosters still dominate, because the raised vcm lifts the side-p factor. A
replica booster of about eight times the pair area, or the plan's chopping, are the next steps if
the mismatch row misses.

1.14 vprog clamp from the rail
------------------------------

The clamp mirror was 4 times its diode, not the 16 of its comment, and gave 13.3 µA against the
amplifier's 30 µA (design review, R13). It is now 16 fingers (53 µA), and its threshold vcl was
raised from 0.5 V to 0.57 V, because at 0.5 V the stronger mirror loaded vtune at ff_hot with +20%
C and cut ota_gain to 49.9 dB. `make clamp` holds vtune at the rail until 2 µs, with pre low and the
hold pair near 0 V, so that the amplifier drives vtune up at its full output. The runs below are on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - vprog at 4 µs (V)
     - vprog at 20 µs (V)
     - vprog at 99 µs (V)
     - Tuned vprog of the ota bench (V)
   * - tt
     - 0.872
     - 0.2061
     - 0.2057
     - 0.2051
   * - ss_cold
     - 0.714
     - 0.1647
     - 0.1647
     - 0.1643
   * - ff_hot
     - 0.987
     - 0.2788
     - 0.2781
     - 0.2772

1.15 Block benches at the tuned point
-------------------------------------

The gm, cmfb and ota benches held vprog at 0.20 V and vcm at 1.5 V at every corner (design review,
R14 and R15). Each now takes its bias and vcm from the bias block and finds its corner's tuned
point itself, from Ib1, both halves of Ib2 and one unit capacitor measured in the run, at
cap_carea 1.2e-15, 1.8e-15 and the corner's own value. The worst of the three is the figure. The gm
bench sweeps its margins from 0.94 times the lowest tuned vprog to 1.06 times the highest, which
stands in for the mismatch that the cutoff window allows. The tuned points of the gm bench are
listed below (schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - vcm (V)
     - ΔV (mV)
     - vprog, −20% C
     - vprog
     - vprog, +20% C
     - Swept span (V)
   * - tt
     - 1.601
     - 518
     - 0.166
     - 0.205
     - 0.245
     - 0.156 to 0.260
   * - ss_cold
     - 1.756
     - 467
     - 0.121
     - 0.164
     - 0.179
     - 0.114 to 0.190
   * - ff_hot
     - 1.415
     - 579
     - 0.248
     - 0.278
     - 0.368
     - 0.233 to 0.391

With vcm from the bias block the triode margin read 87.9 mV at ff_hot. xrsh was lengthened from
300 µm to 330 µm, which raises vcm by 73 mV. The margin is now 161 mV at ff_hot, and the PMOS
headroom 318 mV at ss_cold and 149 mV at ff_hot run at 3.0 V (gm bench, schematic).

The cmfb bench's operating points of the whole ladder all fail Newton, gmin and source stepping and
end in ngspice's transient one. With the tuned-point search and three capacitor points a run at
ss_cold did not finish in 30 minutes. The bench now goes to the transient operating point at once
(`optran 0 0 0 100n 10u 0`), which gives the same point within 3 µV at ss_cold in 11 s instead
of 60 s.

1.16 vtune's final value
------------------------

`make settle` runs the top bench's circuit and tone for 400 µs at each corner (design review, R16)
and compares vtune, averaged over one tuning cycle, at 100, 120 and 200 µs with its value at
400 µs. At tt (schematic, with the XSPICE bridges still at 0.2 ns edges, reltol 1e-3) vtune at
120 µs was 0.0005% from its value at 400 µs, and at 100 µs 0.026%; the run took 19.7 minutes. The
runs at ss_cold and ff_hot (extracted array, reltol 3e-4 throughout, about 65 minutes each with
another run beside them) gave:

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16

   * - Corner
     - vtune at 400 µs (V)
     - at 100 µs (%)
     - at 120 µs (%)
     - at 200 µs (%)
   * - ss_cold
     - 0.96972
     - 0.018
     - 0.029
     - 0.029
   * - ff_hot
     - 0.90576
     - 0.0098
     - 0.0056
     - 0.0004

So the top bench's final value at 120 µs is within 0.03% of the value at 400 µs at every corner,
well inside the 0.1% that the design review asks. The remaining differences are of the size of
vtune's cycle-to-cycle wander in these runs, not a slow tail.

1.17 Noise contributions
------------------------

A first hand run of the ac deck at tt, with the boosters as they were before note 1.13 (2u/2u
mirror, 10u/2u pair), gave 181 µV over 1 kHz to 500 kHz against the limit of 150 µV, 95% of it from
the boosters.

The run was repeated on the present design: the ac bench's tt deck as `signoff sim` wrote it
(extracted array, logic as XSPICE gates), without its transient, with vtune held at that run's
transient value of 0.934135 V and the held state of note 1.23, and `noise v(outp,outn) vin lin 2000
1k 500k 1`, whose summary gives each device's integrated input-referred noise. The device figures
add in power to 101.4 µV, against 101.3 µV from the integrated spectrum. By device, the booster
pairs of the units give 52.7% of the noise power, the booster mirrors 31.1%, the triode devices
8.4%, the main sources 5.4% and the trim sources 2.4%. By unit, Gm3 gives 20.5%, each Gm1 unit
12.2%, Gm4 10.5%, Gm2 10.2%, Gm5 and Gm6 6.9% each and the array 8.4%. The bias block, the
common-mode blocks and the tuning master add less than 0.01%, with vtune held. The PSP model's
split into flicker and channel noise does not add up to its device totals (its sources are
correlated), so no split by kind is given.

1.18 Late reset release
-----------------------

`benches/sweeps.toml` runs the preset bench with rst_n released with the supply ramp (1 µs), at
20 µs and at 60 µs (design review, R2). The runs below are at tt on the schematic, with the logic as
XSPICE gates.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Release (µs)
     - tune_ready after release (µs)
     - vtune error, release + 97 µs (%)
     - vtune at release + 117 µs (V)
     - Highest vtune (V)
   * - 1
     - 63.75
     - 0.0084
     - 0.93531
     - 3.21
   * - 20
     - 63.75
     - 0.067
     - 0.93531
     - 1.51
   * - 60
     - 63.75
     - 0.0000
     - 0.93531
     - 1.50

Every release tunes to the same vtune. vprog reaches 3.16 V in all three runs during the supply ramp,
before pre is asserted, and the clamp and the preset bring it back. With rst_n released with the
ramp, vtune itself reaches 3.21 V. The runs at ss_cold and ff_hot have not been made.

1.19 Second transient operating point reads zero
------------------------------------------------

In the CI run of the held-point trim (note 1.11) every ac run at tt printed zero for every node at
its held point, vtune included, although vtune is held by a source. A standalone deck of the tt
run with +20% C showed why: the first operating point taken from the transient fallback was right
(vprog 0.2434 V), and a second `op` in the same run gave zero on every node, with or without the
optran setting given again. The .ac after a transient operating point computes its own operating
point in the same way, and the same deck with one `op` and an .ac after it read a differential
gain of 6.8e-6 at 1 kHz, so the .ac is wrong too. The held point must come from Newton (which
converged at tt and ss_cold with the logic's outputs low, note 1.11, but not at ff_hot), or the
circuit must be reset and set up again before each analysis. The bench now takes the held point
from Newton again, with no trim. At tt (`signoff sim` of the ac bench, extracted array) it gave
fc 506.4 kHz, 10.09 dB, 34.86 dB and 134.7 µV with −20% C, and 507.1 kHz, 10.07 dB and 34.81 dB
with +20% C, with vprog within 0.11 mV of the transient. ff_hot still fails Newton, and its ac
rows stay open.

1.20 Drawn triode array
-----------------------

`layout/gm_array.py` places each device as two single-finger PCells in two rows of 18 columns, the
lower row the upper one reversed and turned by 180°, so both fingers of every device share the
array's centre. The replica pair holds the four centre fingers, each unit's p and n devices sit side
by side, and a ring of 44 dummy fingers and a ring of substrate ties surround the array. The source
bus is Metal1 and Metal2 in parallel, fed from all four sides, and 36 Metal2 tracks run between the
rows. Its own configuration (run in CI) gives zero DRC errors, an LVS match, 5,298.7 µm² and an
array_match of 0.222% to 0.243% over the three corners on the extracted netlist. The bench has no
process gradient, so the figure measures the wiring, not the benefit of the common centroid. A
replica finger whose drain lands on the other replica device's track (the planted fault) is caught
by LVS.

1.21 Array match after Gm1 was widened
--------------------------------------

The first clean-clone run after Gm1's triode devices were widened to 10.7 µm read array_match
7.26% at ff_hot (gm_array bench, extracted array), because the bench compared absolute currents
against the 10 µm replica. The bench now compares Gm1's devices per width, and the same
configuration then read 0.222% to 0.243% over the three corners.

1.22 Booster fault voided the gm bench
--------------------------------------

In the CI run with the planted booster fault applied to a copy, every gm run stopped with
"argument out of range for divide": with the booster's inputs swapped the unit does not regulate,
its current does not move with vprog, and the secant search for the tuned vprog divided by a zero
slope. The error voided the run, so gm_loop_stability had no value and the fault counted as not
caught. The search now ends when the current stops moving and counts as failed, and the loop gain
is read at 0.20 V as note 1.8 describes. `signoff sim` of the gm bench at tt on the faulted copy
then read -180° (gm_loop_stability missed) and left the margins unprinted, and on the design
58.73°, 330.4 mV and 348.1 mV as before.

The next clean-clone run still counted the fault as not caught: at ff_hot the faulted current
does move with vprog, the secant's guesses ran far outside any vprog that the loop can command,
and the operating points there failed every fallback ("Transient op failed"), which voided the run.
The search now also ends as failed when a guess leaves 0.05 V to 0.6 V, and a unit without a tuned
point skips the g_dev step and the headroom span, whose operating points mean nothing for it. On
the faulted copy gm_loop_stability then read -180° at tt, ss_cold and ff_hot with no error, and on
the design the gm bench gave the figures of the README at all three corners. The cmfb bench's
search has the same bounds.

1.23 Held operating point at ff_hot
-----------------------------------

The held point of the ac bench (note 1.11) set every output of the phase logic low. Newton then
converged at tt and ss_cold but not at ff_hot, where the transient fallback returned an unpowered
circuit and the guard withheld every figure of the corner. With all phases low, two parts of the
circuit have no defined DC state: the ph1 window latch, whose set and clear inputs are both low, is
bistable, and the timing and hold capacitors, the replica's gates and the nodes between the
switches float on leakage, which at 125 °C is far above the 1 TΩ shunt. An operating point of the
ff_hot deck alone (its vtune held at 0.9 V) failed Newton in 39 s in that state.

The bench now also pulls ph1_end, ph2 and ph3 high through 1 Ω against the logic's 1 kΩ output
resistors for the held point (open, 1 TΩ, during the transient). ph1_end clears the latch, and ph2
with ph3 ties the capacitors and the replica's gates to vcm. vtune is held by its source, so the
tuning master reaches the filter only through vcm and the supplies. The same ff_hot deck then
converged by Newton in 5 s, with vprog 0.2746 V, vcm 1.415 V and the three node common modes
within 10 mV of vcm. At tt the new state gave 506.68 kHz, 10.079 dB and 101.3 µV against 506.72 kHz,
10.079 dB and 101.2 µV in the old state (the tt deck of the same CI-like run, vtune held at its
transient value of 0.934135 V), and i(vdda) 1.815 mA against 1.857 mA in the transient, where the
old state read 2.020 mA.

1.24 Step control of the whole-IP transients
--------------------------------------------

In a run of every row of `signoff/lpf.toml` (the ac, top, cmfb and phases benches at all three
corners, before the changes below) five of the 27 ac decks and the top deck at tt stopped with
"timestep too small": at power-up (ss_cold at 1.03 µs and 1.04 µs, top tt at 0.99 µs, trouble
node iref) and at rising edges of ph1_start (ss_cold samples at 8.75 µs and 18.75 µs, tt sample 3
at 14.26 µs, trouble node iref or vcm_buf). The voided runs gave no value, and the top rows at tt
failed. Every stop came within the first 19 µs. The stop at ph1_start falls inside the level
shifter's switching, while its input is half way up.

The stopping decks were run again for 20 µs as ngspice decks of their own (the decks that
`signoff sim` wrote, with the same models and extracted array), with one change each:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - the phase logic replaced by PWL and PULSE sources of its waveforms
     - two of five stopped, at ph1_start edges (6.75 µs and 8.75 µs), so the XSPICE gates are
       not the cause
   * - trapezoidal integration
     - two of three stopped
   * - abstol 1e-10
     - two of four stopped (the other two were ended before 20 µs)
   * - trtol 20 with reltol 3e-4
     - one of four stopped
   * - abstol 1e-10 and chgtol 1e-16
     - four of four ran through, at three times the time
   * - reltol 1e-4
     - three of three ran through, at about 2.3 times the time of the pulse-driven decks
   * - reltol 3e-4
     - four of four ran through; 147 s against 107 s at 1e-3 for the tt deck
   * - reltol 3e-4 and a 20 ns step limit
     - four of four ran through; for a whole ac run at tt with +20% C, 447 s against 459 s and
       505.8 kHz against 507.5 kHz, so the limit stays at 10 ns

The ac and top benches were meant to run the first 25 µs at reltol 3e-4 and the rest at 1e-3: the
run pauses at 25 µs (`stop when time > 25u`), the option is changed and the run resumes. The four
stopping decks ran through to 69.5 µs in that way (with the change at 20 µs). Note 1.30 found that
the change did not reach a transient typed as a `tran` command, so these runs, and every CI run
before note 1.30, ran at 3e-4 throughout. The pause is gone, and the ac and top benches run at
3e-4 throughout, as do the settle and preset benches outside CI.

1.25 Tuned-point search of the cmfb bench
-----------------------------------------

The cmfb bench found its tuned vprog from a DC sweep of vprog. In the same run as note 1.24 the
sweep's first point stopped at tt and ss_cold ("timestep too small" in its transient operating
point, trouble node iref), so cmfb_stability and the release rows had no value there. Starting the
sweep at 0.08 V, 0.10 V, 0.12 V or 0.5 V stopped in the same way, while a single operating point
at 0.20 V ran through. The bench now finds the tuned vprog by the secant search of the gm bench,
one operating point at a time. At tt (`signoff sim`, extracted array) it found 0.16625 V, 0.24602 V
and 0.20613 V at −20%, +20% and the corner's own C, and read 57.4° and 18.9 mV; the run took
4.2 minutes.

1.26 Hold time of the ac bench
------------------------------

The ac bench holds vtune one tuning cycle after tune_ready, which rises 128 clocks after the reset
(66.75 µs), so each of its 27 runs simulates 69.5 µs. To save CI time, an earlier hold was tried,
with a guard that withholds a run's figures when vtune, averaged over a tuning cycle, moved by more
than 0.1% over the 10 µs before the hold:

- at 40 µs, in a clean-clone run of every row, the 27 ac runs read drifts of −0.044% to +0.094%
  and all passed the guard, and at tt the held vtune was 0.934088 V against 0.934135 V at 68.75 µs
  in an earlier run (cutoff 507.6 kHz against 506.7 kHz);
- at 50 µs, the tt runs (`signoff sim`, nominal and both capacitor points) read −0.072%, +0.009%
  and +0.096%;
- at the ff_wcs crossing (note 1.27) the drift was 0.104% at 40 µs and 0.133% at 50 µs, with vtune
  still rising (0.98880 V at 40 µs, 0.99012 V at 50 µs).

So before tune_ready vtune still moves by up to about 0.1% over 10 µs, which is about 0.5% of
cutoff, and more at ff_wcs. After tune_ready the movement is smaller but of the same order in some
runs (below), so the guard's 0.1% leaves little margin and a run that trips it shows as an
unmeasured row. The hold is back one cycle after tune_ready and the guard stays. In
the next clean-clone run the 27 drifts were −0.078% to +0.074%, each ac run took about 9.3
minutes, and the whole `.ci/run` 50 minutes. The runs to 69.5 µs of note 1.24 gave drifts between
58 µs to 60 µs and 66.75 µs to 68.75 µs of 0.001% to 0.07%.

1.27 Crossing corners
---------------------

`make crossings` runs the ota, gm, cmfb, phases and ac benches at the six crossings of
`benches/sweeps.toml` (schematic array, logic as XSPICE gates in the ac bench). The ac column of
ff_wcs holds after tune_ready, and the other five at 40 µs, the earlier hold of note 1.26. ss_cold_high is ss at −40 °C and 3.6 V with wcs passives,
ff_hot_low ff at 125 °C and 3.0 V with bcs passives, and the other four tt, ss or ff transistors at the nominal supplies
with the passive corner named. Cutoff, gain, attenuation and noise come from the corner's own
capacitors; the block rows are the worst over their three capacitor points.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - ss_cold_high
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - cutoff (kHz)
     - 511.1
     - 506.5
     - 508.4
     - 509.5
     - 513.6
     - 505.2
   * - gain (dB)
     - 10.05
     - 10.10
     - 10.05
     - 10.10
     - 10.10
     - 10.07
   * - attenuation (dB)
     - 34.70
     - 34.80
     - 34.75
     - 34.73
     - 34.54
     - 34.89
   * - noise (µV)
     - 116.8
     - 80.3
     - 99.6
     - 103.3
     - 115.3
     - 77.5
   * - ota_gain (dB)
     - 61.73
     - 62.03
     - 63.72
     - 61.93
     - 60.52
     - 64.48
   * - ota_stability (°)
     - −180 (missed)
     - 53.8
     - 57.5
     - 53.7
     - 52.2
     - 58.7
   * - cmfb_stability (°)
     - 59.4
     - 56.1
     - 58.5
     - 55.9
     - 56.7
     - 57.8
   * - cm_release (mV)
     - 31.3
     - 8.3
     - 32.8
     - 8.7
     - 5.5
     - 35.1
   * - gm_loop_stability (°)
     - 61.7
     - 55.4
     - 59.3
     - 58.1
     - 60.3
     - 56.6
   * - gm_headroom (mV)
     - 459.8
     - 149.2
     - 319.4
     - 340.4
     - 316.3
     - 265.4
   * - gm_triode (mV)
     - 502.2
     - 147.7
     - 430.1
     - 264.4
     - 319.8
     - 331.9
   * - ph1_window (ns)
     - 499.87
     - 499.84
     - 499.86
     - 499.86
     - 499.84
     - 499.87
   * - phase_gap (ns)
     - 247.7
     - 245.6
     - 247.0
     - 247.0
     - 247.0
     - 246.4

At ff_wcs the ac bench first withheld its figures with the hold at 40 µs: vtune moved by 0.104%
over the 10 µs before the hold, just over the bench's 0.1%, and by 0.133% with the hold at 50 µs.
The large capacitors and the high vprog (0.343 V) of that corner settle the loop more slowly. With
the hold one tuning cycle after tune_ready (68.8 µs) the drift is 0.024% and the run prints the
figures in the table (ac bench, ff_wcs, schematic array, `signoff sim benches/sweeps.toml ac
--corner ff_wcs`, 4.4 minutes).

At ss_cold_high the ota bench finds no tuned point at −20% C: x stays 1.36 V from vcm with vprog at
0.106 V and vtune at 1.054 V, so the amplifier's loop does not regulate and its loop reading is
−180°. At its own C and at +20% C it tunes (x within 1 mV) with 65.7 dB and 66.6 dB of gain. The
circuit itself tunes there. The ac bench at ss_cold_high with cap_carea at 1.2e-15 (`signoff sim
benches/sweeps.toml ac --corner ss_cold_high --at cap_carea=1.2e-15`, schematic array, 4.5 minutes)
settles to vprog 0.1217 V and reads a cutoff of 510.2 kHz, a gain of 10.07 dB and 34.77 dB of
attenuation. A copy of the ota bench that prints the secant search shows that the search is right.
It ends at vtune 0.9083 V and vprog 0.1213 V with X held at vcm. The failure is in the working
point that follows, where both helpers are released. Newton's method does not converge there, and
ngspice's transient fallback (10 µs) leaves the loop still slewing, with X at 0.445 V, vcm at
1.808 V and C_I not charged. That state is what the bench reads. Three changes were tried on that
copy, each a run of the ota bench at ss_cold_high.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result at −20% C
   * - nodesets also on cz, vcmf and vprog (from the lock point)
     - the +20% point now converges by Newton, −20% still falls back, same state
   * - `optran 1 1 1 100n 300u 0`, a longer fallback
     - still in the fallback after 14 minutes, stopped
   * - `optran 1 1 1 1u 100u 0`
     - the fallback ends in another unsettled state (X at 2.25 V, amplifier output at 0 V)

None of them was kept, and ota_stability at this crossing stays open.

A first run of ss_cold_high read cmfb_stability −180° because the crossings' cmfb reader lacked the
open-loop right-half-plane poles of node 2 at the capacitor points; with the reader of
`signoff/lpf.toml` it reads 59.4°.

The same ac run at ss_cold_high with −20% C reads 171.9 µV of input-referred noise (an estimate
from .noise with vtune held), above the specification's 150 µV. The specification holds the noise
at the corner's own capacitance, where ss_cold_high reads 116.8 µV, and CI's ac runs at the
capacitor points print the noise without judging it. In the clean-clone run of the hold after
tune_ready they read 134.8, 167.6 and 96.6 µV at −20% C at tt, ss_cold and ff_hot, and 78.7,
101.3 and 52.3 µV at +20%. A smaller C needs a smaller G, so vprog falls (0.122 V at
ss_cold_high), and the booster noise that reaches I_D with the gain (V_ov − vprog)/vprog rises
faster than kT/C. The case is listed as open.

1.28 Real-number model
----------------------

`model/lpf_model.sv` models the filter and its tuning master with real numbers for Icarus
(`iverilog -g2012`). It takes the phase logic's outputs at vddd levels and the differential input,
and gives the differential output and vtune. Each unit's differential current is
i(v) = G·v + g3·v³ − Cff·dv/dt, with G read from a table over vtune. With v1, v2 and v3 the
differential voltages of nodes 1, 2 and 3 and i1 the current of a Gm1 unit, the node equations are
the following.

.. code-block:: text

   C1·dv1/dt + Cff·dv2/dt = −3·i1(vin) − i(v1) + i(v2) − go1·v1
   C2·dv2/dt − Cff·dv1/dt = −i(v1) − go2·v2
   C3·dv3/dt + Cff·dv2/dt = i(v2) − i(v3) − go3·v3

C1 and C3 are the node capacitances as measured, which already hold the feedthrough of the
terminating units Gm2 and Gm6. The model integrates the node charges with Heun's method on a
fixed step of 2 ns (parameter STEP_NS), so a step of vin passes its feedthrough at once.

The master follows the phases. ph3 resets the timing pair, the ph1 latch (set by the rising edge
of ph1_start, cleared by that of ph1_end) charges it by 2·Ib2·t/C_T over exactly the window that
the logic makes, and ph2 shares it with the hold pair. While pre is high, vtune and the lag node
sit at vtune0, C_I holds vcm − vtune0, and ph3 also clears the hold pair. Otherwise the replica's
error e = G_rep·v_H − Ib1 charges C_I, and vtune = vcm − Rz·e − v_CI. Every G is read at the
follower gate, behind the lag network.

The model bench takes each parameter from transistor runs of the blocks at its corner, as listed
below. The blocks are instantiated from `spice/`, so a change to one reaches the model. Rz and the
lag network keep their drawn values, and a parameter file given as `+lpf_params=FILE` overrides
the defaults (the bench's figures at tt).

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameters
     - Run
     - Method
   * - G, G1 over vtune
     - bias, tune_master and a Gm1 and a plain unit on a second gm_array
     - vtune forced from 0.55 V to 1.85 V in 25 mV steps, inputs ±20 mV across, outputs held at
       vcm
   * - G_rep over vtune
     - same run
     - replica inputs at vcm ± ΔV/2 with ΔV = 2·Ib2·T1/C_T, node X held at vcm, G_rep = (i_X +
       Ib1)/ΔV
   * - Ib1, Ib2, vtune0, vcm
     - same run, operating point
     - drain currents of the reference devices
   * - C_T, C_H, C_I
     - same run, .ac at 500 kHz
     - current into the timing node, the hold node and the integrator node
   * - g3, g3_1
     - same run at the balance point
     - .dc over ±0.42 V a side, least squares of i = G·v + g3·v³
   * - Cff, go of a unit
     - same run at the balance point
     - imaginary part of the unit's transadmittance at 500 kHz, outputs stepped from −10 mV to
       +10 mV across
   * - C_k, go_k
     - bias, filter and tune_master at the balance vtune
     - ac current into node k with the other nodes shorted across by 1 F, C_k = Im(Y)/ω and
       go_k = Re(Y) less G at nodes 1 and 3

The balance point is the vtune at which the replica, driven at vcm ± ΔV/2, draws exactly Ib1. The
transistor cutoff is the whole filter's .ac at that point, with the drawn array extracted. The ac
bench's transient-tuned cutoff is not used, because a tuned whole-IP transient costs about ten
minutes a corner. The model's cutoff comes from a 10 mV step after tune_ready, with H(f) from a
direct DFT and the −3 dB point found by bisection. The figures of the model bench (netlist:
model, its parameters from schematic blocks with the extracted array) are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fc_khz_model (kHz)
     - 504.76
     - 506.51
     - 503.50
   * - fc_khz_transistors (kHz)
     - 505.44
     - 508.11
     - 503.54
   * - fc_err_pct (%)
     - 0.135
     - 0.315
     - 0.006
   * - gain_db_model (dB)
     - 10.09
     - 10.05
     - 10.12
   * - im3_dbc (dBc)
     - −40.8
     - −38.5
     - −41.6
   * - unit_gain_ratio (G/go)
     - 467
     - 308
     - 672
   * - balance vtune (V)
     - 0.9334
     - 0.9697
     - 0.9050
   * - G of a plain unit (µA/V)
     - 40.07
     - 44.10
     - 36.12
   * - C1, C2, C3 (pF)
     - 23.60, 8.26, 23.64
     - 25.92, 9.06, 25.91
     - 21.26, 7.46, 21.36
   * - Cff (pF)
     - 0.209
     - 0.261
     - 0.165
   * - go1, go2, go3 (µA/V)
     - 0.555, 0.082, 0.260
     - 0.979, 0.136, 0.479
     - 0.299, 0.052, 0.126
   * - g3 (µA/V³)
     - −1.35
     - −1.93
     - −1.11
   * - run time (minutes)
     - 1.4
     - 2.8
     - 1.4

The tuned vtune of the model lies within 0.03 mV of the balance point at every corner. The static
transistor cutoff lies 2.3 kHz below the ac bench's transient-tuned one at tt (505.4 against
507.7 kHz). The first cut of the model had no feedthrough term and read 496.2, 496.8 and 496.0 kHz,
which is 1.8%, 2.2% and 1.5% low. The ladder's transadmittance from node 1 to node 2 reads
−40.17 + j0.65 µA/V at 500 kHz at tt, a lag of 0.9° in every integrator, which raises the
biquad's Q. With Cff taken from the held unit the error fell below 0.4%.

The two tones at 300 kHz and 400 kHz are sized from the model's own response for 0.25 V each at
the output, and the record is 1 ms long after tune_ready. IM3 misses the stretch row of −55 dBc at
every corner, by the cubic term alone. A 100 kHz tone of 1.13 Vpp at the output through the same
model at tt gives an HD3 of −48.9 dB against the top bench's −50.9 dB, so the cubic term is about
2 dB pessimistic there. The IM3 has not been run on the transistors.

The planted fault `ib2_fingers` gives the sink half of Ib2 five fingers instead of four. The model
bench then reads ΔV = 582 mV at tt against 517 mV, and model cutoffs of 449.8, 451.2 and 448.6 kHz
at tt, ss_cold and ff_hot, which fail the row model_cutoff at every corner.

1.29 Phase logic bench, reset test and flow
-------------------------------------------

The logic bench (`benches/logic.sh`, `make logic`) runs two Icarus testbenches on lpf_phases, once
on the RTL and once on the gate netlist of kit cells. The gate netlist is the mapping of
`scripts/lpf_phases.tcl` written out as Verilog and simulated with the kit's cell models, whose
delays are zero. The self-checking bench `benches/logic_tb.sv` runs the clock at 2 MHz with the
filter model on the outputs, and forms ph1 from ph1_start and ph1_end as the NOR latch of
phase_drv does, with clear taking priority. rst_n is released at 2.1 µs, asserted again at
130.1 µs inside a ph1 window, released at 133.1 µs, and the run ends at 263.1 µs. Each violation
of a rule in the table below counts one failure and is printed with its time.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Check
     - Rule
   * - overlap
     - no phase rises while another is high
   * - gap
     - at least 20 ns from the last fall of any phase to the next rise
   * - window
     - ph1 lasts 500 ns within 1 ns
   * - order
     - ph1 follows a ph3, ph2 follows a ph1, and every ph3 after the first follows a ph2
   * - cycle
     - each phase rises again 2000 ns (four clocks) after its last rise, within 1 ns
   * - start, stalled
     - every phase has risen within 8 clocks of release, and again within the last tuning cycle
       before the next assertion and before the end
   * - pre
     - high under reset and up to the first rising edge after the second ph2 that follows a ph1,
       low after it
   * - ready
     - tune_ready low under reset and up to the 128th rising edge after release, high from it on
   * - reset
     - 10 ns after rst_n falls, every phase is low, pre is high and tune_ready is low
   * - settle
     - vtune moves by less than 0.1% between 108 µs and 118 µs after each release
   * - range
     - vtune 118 µs after each release lies within 0.55 V to 1.85 V, the span of the model's G
       table
   * - unknown
     - no output reads X or Z after time 0

pre and tune_ready are read a quarter period after every rising edge. A pulse cut short by the
reset assertion is not judged.

The reset test `benches/reset_tb.sv` holds rst_n low for 8 clocks with the clock running and reads
every output 1 ns after every clock edge, from the first edge under reset to 300 clocks after
release. In its second case the clock is held low under reset, the outputs are read every 250 ns,
rst_n is released with the clock still stopped, and the clock starts 1 µs later. Both cases run on
the RTL and on the gate netlist. The figure unknown_outputs is the number of outputs that read X
or Z at a sample, summed over the four runs, and failures is the sum of the two runs of the
self-checking bench.

rst_n must reach its low level through an event at time 0. In the first cut of the bench rst_n was
declared with an initial value of 0, so the asynchronous resets of the RTL never acted, and
ph2_logic and ph3_logic read X until the first falling clock edge. Both benches now start rst_n
with a nonblocking assignment at time 0, which the flip-flops see as a falling edge, as at
power-up.

The figures of the logic bench (`signoff sim signoff/lpf.toml logic --corner tt`, the model at its
typical defaults) are given below. The run took 0.2 minutes. Every phase edge that follows
another phase comes from the opposite clock edge, so each gap is half a period at zero delay.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 44

   * - Run
     - Netlist
     - Count
     - Readings
   * - self-checking bench
     - RTL
     - 0 failures
     - ph1 window 500.000 ns, least gap 250.000 ns, pre low from the 11th rising edge and
       tune_ready high from the 128th after each release, vtune 0.933214 V at 120.1 µs and
       251.1 µs with no change over the 10 µs before
   * - self-checking bench
     - gates
     - 0 failures
     - the same readings
   * - reset test, clock running
     - RTL, gates
     - 0 unknown
     - 616 samples each
   * - reset test, clock stopped
     - RTL, gates
     - 0 unknown
     - 620 samples each

The planted fault `tests/faults/ready_early.patch` sets tune_ready when tick reads 127, one clock
early. Applied to a copy of the project, it gave 4 failures of the ready check, one after each
release on the RTL and on the gate netlist (at 65.375 µs and 196.375 µs).

The flow (`scripts/flow.sh`, `make flow`) runs the stock ORFS flow of ihp-sg13g2 from
`$FLOW_HOME` on the RTL, with `flow/config.mk` and `flow/constraint.sdc`, into build/flow (the run
folder under signoff). `flow/sta.tcl` then loads the routed database with its extracted
parasitics and one corner's Liberty alone, applies a derate of 0.95 early and 1.05 late, and
prints the worst setup and hold slack. `benches/logic_figures.py` reads the violations left after
detailed routing from the flow's metrics and takes the worst slack of the two corners. The
settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - CORNERS
     - slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C)
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - die and core
     - 130 µm square, core 95 µm square
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 µm
   * - tracks, Metal1 to Metal5
     - 0.48 µm in x, 0.42 µm in y, global routing adjustment 0.3
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2
   * - clock
     - 500 ns, setup uncertainty 0.5 ns
   * - rst_n and outputs
     - 100 ns (a fifth of the period) from the rising edge, 10 fF on each output

ph2_logic and ph3_fall are falling-edge registers, so their paths from and to the rising-edge
registers are timed over half a period. Two failures were met on the way. With a 55 µm core the
power grid stopped with PDN-0185, because the platform's TopMetal2 stripes did not fit, so the core
is 95 µm wide although the 42 synthesised cells take 994 µm². With the clock uncertainty of 0.5 ns
applied to hold as well, hold repair put delay gates into the registers' feedback paths. The
uncertainty now applies to setup alone.

The figures of the flow bench (`signoff sim signoff/lpf.toml flow --corner tt`, routed design with
extracted parasitics) are given below. The run took 0.9 minutes, of which the ORFS flow took 50 s
on one core.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 50

   * - Figure
     - Value
     - Corner
     - Worst path
   * - route_violations
     - 0
     -
     - 11 after the first iteration of detailed routing
   * - setup_slack_ns
     - 148.708 ns
     - slow
     - ph3_fall to the output ph3_logic, from the falling edge
   * - hold_slack_ns
     - 0.176 ns
     - fast
     - feedback of the enable registers pre_logic, tune_ready and armed

1.30 Run time of the sign-off, second pass
------------------------------------------

A clean-clone `.ci/run` with the model, logic and flow benches added took 65 minutes on 8 cores,
over its limit of 60. Each ac run took 10 to 12 minutes and each top run about 20. signoff starts
the runs in the order of the specification's rows, so the 27 ac runs go first and the top and
phases runs start after them; the whole took about 425 minutes of processor time.

ngspice's run statistics (`rusage all`) of the tt ac deck, run as an ngspice deck of its own,
showed where the time goes. Of 121 s for the first 25 µs, 88 s went to loading the devices and 23 s
to factoring the matrix with KLU (ngspice's default solver took 83 s to factor the same steps, in a
run beside other runs). The noise analysis took 15 s and the .ac 6 s of a 462 s run. Three
findings followed:

- The change of reltol at the 25 µs pause of note 1.24 never took effect. From 25 µs to 40 µs the
  run took 7,267 time points with the change and 7,267 without it, and 5,085 with reltol at 1e-3
  from the start. A `tran` typed in `.control` is a task of its own, which copies the options when
  it is created and copies them back into the circuit on every resume, while `option` changes the
  options of the netlist's default task. Changing trtol (to 20) or the integration method (to
  trapezoidal) at the same pause also left the time points the same.
- With the transient as a `.tran` line of the netlist, started with `run`, the change did take
  effect. In a clean-clone CI run made that way each ac run took 5.2 to 5.4 minutes, but two of
  the 14 ac runs that had ended stopped with "timestep too small" at clock edges, trouble node
  iref: ss_cold seed 2 at 26.75 µs and ss_cold seed 5 at 54.26 µs. A voided run leaves its row
  unmeasured, so the run was stopped there, and the ac and top benches now run at 3e-4 throughout,
  with no pause, which is what every CI run before had done.
- The KLU solver factors this matrix in about a third of the time. The ac, top and phases benches
  now use it for their transients. The ac bench goes back to ngspice's default solver before its
  operating point, .ac and .noise, with which those figures were first made.

The runs below were made at tt with `signoff sim signoff/lpf.toml BENCH --corner tt` or as the
deck that it wrote run by ngspice alone (schematic netlists with the array extracted with R and
C), with three to eight simulations at a time on the 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 30

   * - Bench
     - Settings
     - Minutes
     - Figures at tt
   * - ac, nominal and both capacitor points, three at a time
     - reltol 3e-4, default solver
     - 7.6 to 7.9
     - cutoff 507.0, 505.5 and 507.4 kHz, noise 101.2 µV
   * - ac, the same three runs
     - reltol 3e-4, KLU for the transient
     - 7.1 to 7.2
     - cutoff 506.4, 504.7 and 507.0 kHz, noise 101.3 µV
   * - ac, 9 runs, eight at a time
     - 1e-3 after 25 µs, KLU (not kept)
     - 6.5 to 7.1
     - cutoff 506.8 kHz, seeds 501.5 to 513.9 kHz, noise 101.2 µV
   * - top
     - reltol 3e-4, default solver (the deck run by ngspice)
     - 18.9
     - vtune error 0.153%, 1.853 mA
   * - top
     - reltol 3e-4, KLU
     - 12.5
     - THD −50.76 dB, 1.130 Vpp, pass 9.94 dB, vtune error 0.260%, 1.853 mA
   * - top
     - 1e-3 after 25 µs, KLU (not kept)
     - 10.9
     - THD −50.90 dB, 1.130 Vpp, pass 9.93 dB, vtune error 0.005%, 1.853 mA
   * - phases
     - default solver
     - 8.0
     - t1 499.86 ns, gap 246.98 ns
   * - phases
     - KLU (the deck run by ngspice)
     - 7.4
     - t1 499.86 ns, gap 246.98 ns

The solver moves the tuned cutoff by about 0.1%, less than the spread between runs of the same
deck under other settings in note 1.9. vtune_settling compares vtune sampled at 100 µs with its
value at 120 µs, so the ripple of vtune moves it between runs; it stayed well below its 1% in each.

The clean-clone `.ci/run` at commit 5d04289, with reltol 3e-4 throughout and KLU, ended SIGNOFF
PASS in 35 minutes and about 230 minutes of processor time: the specification's rows took 31
minutes and the planted faults 3. One run took 5.0 to 6.6 minutes for the ac bench, 8.6 to 8.9 for
the top bench and 5.1 to 5.7 for the phases bench, and no run stopped. The ac runs of the
65-minute CI run, with the default solver, took 10 to 12 minutes, against 9.3 in the CI run of
note 1.26 with the same settings, so that run may also have been slowed by other load on the
machine, which was not recorded.

1.31 Settling guard of the ac bench at ss_cold
----------------------------------------------

A second clean-clone `.ci/run` on the same decks as note 1.30 (commit c86cac8, which changed only
documents) ended SIGNOFF FAIL: the ac run at ss_cold seed 3 printed no cutoff, because its vtune
had moved by −0.1065% (−1.03 mV) over the 10 µs before the hold, just over the guard's 0.1% of
note 1.26. In the run of note 1.30 the same deck passed the guard and read 520.3 kHz, and its
nominal ss_cold run read 509.1 kHz against 509.5 kHz now, so the runs are not repeatable to the
last digit, and a run near the guard's bound can fall on either side of it. A drift of 1 mV of
vtune moves vprog by about as much, which is about 0.6% of the cutoff at ss_cold, so the guard is
kept.

The ac bench now keeps simulating while vtune still moves. The transient pauses at 69.5 µs, one
tuning cycle after tune_ready, and while the drift exceeds 0.1% it runs on by 10 µs and takes the
hold one cycle before the new pause, at most three times (to 99.5 µs). A run that still moves then
prints no figure, as before. Each run prints t_hold_us, the hold that it used. A run that settles
costs no more than before.

The first form of the loop wrote its comparison with `<`, which ngspice's shell reads as a
redirection, so every run ran on three times. The second left the pause armed in the operating
point, .ac and .noise, whose every point then gave an ngspice error ("time: no such node"), which
voids a run; with it, `signoff sim signoff/lpf.toml ac --corner ss_cold` (9 runs) held every run at
68.75 µs, with drifts of −0.066% to +0.086%, and printed 507.8 kHz nominal and 501.4 to 520.1 kHz
over the six seeds. The same ss_cold deck run by ngspice with the bound lowered to 0.0001%, so that
it ran on all three times, held at 98.75 µs with a drift of 0.004% and printed 508.9 kHz. With the
pause deleted after the loop, `signoff sim signoff/lpf.toml ac --corner ss_cold --samples 0` gave
no error, held its three runs at 68.75 µs with drifts of −0.008% to +0.017%, and read 509.3 kHz
nominal, 508.5 and 509.4 kHz at −20% and +20% C, and 113.2 µV of noise.

The clean-clone `.ci/run` at commit bb7e4c7 ended SIGNOFF PASS for gm_array and lpf in 46 minutes
(the specification's rows 42, the planted faults 3). All 27 ac runs held at 68.75 µs, with drifts of
−0.079% to +0.079%, so none ran on; ss_cold seed 3 read 520.5 kHz. One ac run took 6.6 to 8.2
minutes and one top run 13.6 to 13.9, against 5.0 to 6.6 and 8.6 to 8.9 minutes for the same work
in the run of note 1.30, so the machine's speed moved the whole by about a quarter between the two
runs.
