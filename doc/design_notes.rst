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
