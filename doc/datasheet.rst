===================================================
samsync: self-calibrating capacitive sensor readout
===================================================

1 Description
=============

samsync reads a differential capacitive MEMS sensor on SKY130 from a single 1.62 V to 1.98 V
supply over -40 C to 125 C. On-chip drivers excite the sensor's two arms in antiphase with a
0-to-VDD square wave at 500 kHz, so the signal charge is VDD (C1 - C2) and the output is
ratiometric to the supply. A charge amplifier collects the difference charge, a transmission-gate
demodulator commutes its output between the two inputs of a balanced lossy integrator, and the
integrator's output is a DC voltage about VCM proportional to C1 - C2, with a 10 kHz bandwidth.

At reset release a successive-approximation search sets a 6-bit MIM trim array at the
charge-amplifier input so that the output sits at VCM for a balanced input. During the search the
sensor drivers rest and an on-chip common-centroid 10 pF MIM pair is excited in their place, both
integrator feedback resistors are opened, and a StrongARM comparator decides each bit after eight
excitation cycles.

Full scale (FS) is the change of OUT - VCM for C1 - C2 from 0 to 4 pF (x from 0 to +1). Every
% FS figure in this datasheet divides by the full scale measured in the same run.

2 Block diagram
===============

::

               exp --50R--+-- C1 --+               +--------- sam_ca ----------+
   clk --> sam_exc        |        +--- sens ------+ Cf || Rf, trim, sam_opamp +-- ca_out --> sam_demod --> sam_integ --+--> out
               exn --50R--+-- C2 --+   sam_calcap -+                           |                                        |
                 | phases, cal drives ------------> (10 pF + 10 pF, calibration only)                  sam_comp <-------+
   rst_n --> sam_ctrl (SAR, SystemVerilog) <--------------------------------------------------------------- cmp
                 +-- trim[5:0], cal, ca_rst, int_rst, strobe, settle, cal_done
   sam_bias (beta multiplier with start-up) and sam_vcm (vcm, vcm_ca) feed every block

The blocks are listed in the table below with the view that each is simulated from.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Function
     - Simulated as
   * - sam_bias
     - beta multiplier on high-resistance poly, start-up, enable on rst_n, output mirrors
     - schematic
   * - sam_vcm
     - VCM divider and the filtered VCM_CA with its fast-settle switch
     - schematic
   * - sam_exc
     - clock buffer, sensor and cal-pair drivers, non-overlapping demodulator and trim phases
     - schematic
   * - sam_ca
     - charge amplifier: op-amp, Cf and Rf, resistive reset, 6-bit trim array and plate drivers
     - extracted layout (capacitance only)
   * - sam_calcap
     - two 10 pF MIM capacitors in common centroid on sens
     - schematic
   * - sam_demod
     - four transmission gates
     - schematic
   * - sam_integ
     - balanced lossy integrator with Rint opened and Cint reset by the logic
     - schematic
   * - sam_comp
     - StrongARM comparator with equal series R and MIM on both inputs, SR latch
     - schematic
   * - sam_ctrl
     - reset synchroniser, wait, SAR search and sequencer
     - RTL (d_cosim in the channel runs), routed on sky130_fd_sc_hd

2.1 Op-amp
----------

The charge amplifier and the integrator use one op-amp, sam_opamp, whose pair, load, mirror and
sink sizes and Cc and Rc are instance parameters. The input stage is a symmetrical OTA with an NMOS
LVT pair and B = 2.7 mirrors, and the second stage is a class-AB push-pull inverter whose output
devices M11 and M14 meet at out. Their gates are held apart by the floating pair M21 and M22, whose
bias comes from replica stacks fed by copies of the B mirror, so the quiescent output current tracks
the bias. Cc in series with Rc runs from x to out.

The specification names a cascoded inverter second stage. Three schematic attempts to add the
cascodes failed the output-swing rule at the hot corners, because the quiescent current follows the
constant-gm bias and two devices in series cannot stay saturated at the output extremes there
(design notes, section 1.40). The stage therefore has no cascodes, and the cascoded stage stands in
signoff/pending as an unbuilt part of the specification.

The figure below is generated from xschem/sam_opamp.sch by `make doc/sam_opamp_schematic.png`
(xschem's SVG export and rsvg-convert). It leaves out the symbols' computed size lines, so the
device sizes are those in the notes beside each device.

.. image:: sam_opamp_schematic.png

3 Pin description
=================

The channel top `samsync` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 1.62 V to 1.98 V, shared with the excitation drivers and the logic
   * - vss
     - ground
     -
   * - clk
     - input
     - 500 kHz excitation and logic clock, 50 % duty
   * - rst_n
     - input
     - active-low reset; the bias is enabled and calibration starts at its rising edge
   * - exp, exn
     - output
     - antiphase square drives of the sensor's arms C1 and C2
   * - sens
     - input
     - common node of the sensor, the summing node of the charge amplifier
   * - out
     - output
     - channel output, proportional to C1 - C2 about vcm
   * - vcm
     - output
     - mid-supply reference; read OUT differentially against it
   * - cal_done
     - output
     - high once the trim is set and the channel is in operation

4 Operating conditions
======================

The figures of section 5 hold over the conditions below. The sign-off corners combine them as tt
(typical process, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency (edges 5 ns, through 50 ohm)
     -
     - 500
     -
     - kHz
   * - Sensor arm capacitance, 10 pF (1 +- 0.2 x)
     - 8
     - 10
     - 12
     - pF
   * - Parasitic capacitance on each sensor node
     -
     - 5
     -
     - pF
   * - Load on out and on vcm, each
     -
     - 10
     - 10
     - pF

The integrator's op-amp drives out directly, and its phase margin is signed off at the loads above
(stability bench). A larger load on out lowers that margin and can take it below the
specification's 55 degrees.

The channel may leave reset as soon as VDD is within its range. The logic holds VCM_CA to VCM
through reset and for the 20 us wait after release.

5 Electrical characteristics
============================

The figures are from the CI run of commit 1ff2554 on a clean clone (one `signoff run` of each
configuration, 2026-12-24), and the table is written from that run's values by
scripts/datasheet_table.py. The verdict on each row is signoff's own: that run ended SIGNOFF PASS
for both configurations, with every row met, the stretch rows included. The table lists every row
of the specification and the project's own rows with their limits, and
the least, typical and greatest figure over the three corners (the typical column is the nominal
tt run, and is blank for rows taken only under mismatch or at one corner away from tt). The source column says what was
simulated: "extracted core" means sam_ca from its extracted layout with every other cell from its
schematic, "extracted" means sam_ca alone from its extraction, "schematic" means the bench holds
no drawn cell, "model" means the real-number model with its parameters from block runs at the same
corner, "RTL" means the logic in simulation, and "routed layout" means the logic after the stock
flow. Rows with samples hold five fixed-seed mismatch samples at each corner, and their range is
over those samples.

.. include:: characteristics.rst

The supply_ripple_shift figures are taken at x = 0, where the ripple bench holds the sensor
through its ripple windows, and the shift grows toward full scale.

The capacitance resolution is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The offset before trim is measured in each
channel run from the residues of the first two trials.

5.1 Channel figures by corner
-----------------------------

The table gives the nominal channel run at each corner of the CI run of commit 1ff2554, with
sam_ca from its extracted layout. The sensitivity is the full scale over the 4 pF of C1 - C2, and
the bandwidth is that of the lossy integrator, 1 / (2 pi Rint Cint), with Rint Cint fitted to the
output's settling after the x = 1 step. The supply current and power are taken at x = 0 after
calibration, excitation included. The output ripple is the largest peak-to-peak of OUT - VCM
within one 2 us cycle over the last five cycles before the x = 1 step, 34 to 44 us after
calibration, where it still falls slowly with the charge amplifier's settling.

.. include:: channel_corners.rst

The full scale follows the supply, because the excitation swings from 0 to VDD. The drawn core
occupies 76,943 um2 (section 10).

5.2 Op-amps
-----------

The table gives each op-amp instance at tt, with the least and greatest figure over slow_cold and
fast_hot in parentheses. The charge amplifier's op-amp is simulated from the extracted sam_ca and
the integrator's from its schematic. Current and gain are from the op-amp bench (`signoff sim
signoff/samsync.toml opamp --corner tt,slow_cold,fast_hot`, on commit dc8447d for the charge
amplifier and on commit c58a9c4 for the resized integrator), which holds each cell on a supply of
its own with the real bias and moves its output over the instance's range: VCM_CA +- 0.42 V and
0.34 to 1.25 V at 1.62 V, both scaled with the supply. The crossover, phase margin and loop gain
are from the stability bench, and the charge amplifier's slew rate and the integrator's gain
between x = -1 and +1 from the linearity bench, both of the CI run of commit 1ff2554. The offset is
from 30 fixed-seed samples of the opamp_offset bench at each corner, on the cells of commit
c58a9c4, which this tree keeps.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Charge amplifier
     - Integrator
   * - input pair, load, mirror (W/L, um)
     - 24/5, 32/2, 52/1.2
     - 90/10.5, 120/8.75, 195/5.25
   * - Cc, Rc
     - 1.2 pF, 8 kohm
     - 45 pF, 7 kohm
   * - supply current of the cell (uA)
     - 240 (144 to 396)
     - 109 (66 to 184)
   * - least open-loop gain over the output range (dB)
     - 71.5 (60.4 to 76.5)
     - 81.5 (74.2 to 82.5)
   * - open-loop gain between x = -1 and +1, in the channel (dB)
     - --
     - 55.9 (51.8 to 58.9)
   * - crossover in reset, following its reference (MHz)
     - 14.5 (13.6 to 14.2)
     - 2.32 (1.62 to 2.88)
   * - crossover in operation (MHz)
     - 14.7 (13.6 to 14.5)
     - 1.82 (1.50 to 2.15)
   * - phase margin, worst state (degrees)
     - 69.3 (65.1 to 70.5)
     - 67.7 (61.5 to 81.3)
   * - loop gain at 500 kHz in operation
     - 24.6 (22.0 to 25.7)
     - --
   * - slew rate (V/us)
     - 47.4 (34.2 to 58.6), ca_out edges at x = 1
     - 1.18 (0.61 to 1.89), follower, 0.2 V step, slower edge
   * - input offset, sigma (mV)
     - 1.73 (1.71 to 1.83)
     - 0.36 (0.36 to 0.38)
   * - input offset, nominal devices (mV)
     - -0.08 (-0.54 to 0.37)
     - 0.37 (0.03 to 0.75)

The charge amplifier's least gain over its range falls to 60.4 dB at fast_hot, at the high end,
because the pull-up's drain-source voltage is smallest there. The integrator's slew rate applies
only to large steps of its reference. In operation its output moves at the rate set by Rint Cint.
The integrator's gain in the channel is the change of OUT between x = -1 and +1 over the change of
the mean differential input over the same 20 us windows. That mean holds what the 500 kHz drive
leaves at the inputs as well as the DC error. It fell from 78.2 dB (CI run of commit 1655d17)
when the op-amp was resized for offset, with its crossover in operation from 3.22 to 1.82 MHz; no
run has yet split the two parts. The op-amp bench's DC gain over the output range did not fall,
and the seven-point nonlinearity is 0.104 % FS at slow_cold (limit 1.0 % FS), against 0.081 %
FS before.

6 Typical performance
=====================

The curves are drawn by scripts/plot_datasheet.py from `signoff sim` runs at tt made by `make
plots`, and each plot names its run folder. The supply-rejection, loop-gain and calibration runs
are of commit ec174aa and the model runs of commit 55136dd, and the transfer is from the transfer
bench of the CI run of section 5. The circuits behind the older runs are those of that CI run,
apart from the order in which the op-amp's devices are netlisted. Their benches held the sensor
steps longer after calibration, which the curves do not depend on.

6.1 Transfer
------------

The figure shows the five-point transfer of the whole channel at tt after calibration (transfer
bench), against the least-squares line and the ideal line of the nominal chain.

.. image:: transfer.png

6.2 Linearity over 41 points
----------------------------

The model carries the full sweep of x from -1 to +1 in steps of 0.05, after its own calibration
by the logic. The figure is from the model bench at tt (make plots).

.. image:: linearity_model.png

6.3 Residual offset against the offset before trim
--------------------------------------------------

The model sweeps the channel's input offset over +-3 LSB in 0.05 LSB steps and calibrates at
each step. At tt the residual is a sawtooth of one code's width that stays inside the +-0.4 % FS limit
(dashed) and the +-0.2 % FS stretch limit (dotted). The figure is from the model bench at tt.

.. image:: offsets_model.png

6.4 Charge-amplifier supply rejection
-------------------------------------

The figure shows the output-referred supply gain of the drawn charge amplifier (extracted) in its
two worst trim and phase cases from 10 kHz to 10 MHz, at tt.

.. image:: psrr_ca.png

6.5 Loop gains
--------------

The figure shows the loop gain of both op-amps in every state that they run in, measured in
circuit with Tian's probe at the amplifier's output, at tt.

.. image:: loop_gain.png

6.6 Calibration
---------------

The figure shows OUT - VCM and the trim code of the whole channel at tt from reset release
through the six trials to operation (channel bench).

.. image:: calibration.png

7 Timing
========

The sequence runs on the clock. The table gives each step from the first rising clock edge after
rst_n rises.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Step
     - Cycles
     - State
   * - reset synchroniser
     - 2
     - bias enabled at rst_n rise
   * - wait
     - 8
     - bias and op-amps settle, ca_rst and int_rst high, settle high
   * - each of six bits, MSB first
     - 1 + 8
     - trial bit set with ca_rst and int_rst high for half a cycle, eight cycles of integration
       with both Rint open, strobe half a cycle before the decision
   * - done
     - 1
     - cal low, Rint closed, half unit static, cal_done high

The calibration ends 64 rising edges after the first one, 128 us to 130 us after release with
the clock phase; the calibration time in section 5 is measured from rst_n to cal_done in the
channel runs. The bias starts within the startup figure of section 5.

8 Calibration logic
===================

sam_ctrl drives the analog core with the outputs below. The resets rise on rising clock edges
and fall on falling edges, the strobe rises on a falling edge and falls on the next rising edge,
and every other output moves on rising edges.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Output
     - Function
   * - trim[5:0]
     - trim code; 32 is the centre of the array
   * - cal
     - calibration: cal pair excited, sensor drivers at rest, both Rint open, half unit driven
   * - ca_rst, int_rst
     - charge-amplifier and integrator resets for the first half cycle of each trial
   * - strobe
     - comparator strobe; cmp high means too much trim and clears the trial bit
   * - settle
     - holds VCM_CA to VCM through reset and the wait
   * - cal_done
     - calibration finished

The logic is tested in Icarus (reset and sequence timing) and under Verilator around the channel
model (offsets across the trim range and beyond, reset in every bit, clock held). It is
synthesised, placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd and timed at the ss
(1.60 V, -40 C) and ff (1.95 V, -40 C) libraries with a 5 % derate. The figure shows the routed
block (27 registers, 63.5 um x 63.5 um).

.. image:: sam_ctrl_layout.png

9 Channel model
===============

rtl/sam_channel.sv models the channel one excitation phase at a time. The charge amplifier steps
by 2A at each edge, with A = VDD dC / (2 Cf) and dC the sum of the sensor difference, the trim
(code - 32) times one unit, and the offset of the mode (calibration or operation). A slewed edge
loses the area 2 A^2 / SR over the phase that follows it. Supply ripple reaches the demodulated
signal with the charge amplifier's supply gain. The lossy integrator settles to G u + Vos (1 + G)
with Rint Cint, follows Vos in reset, and with both Rint open integrates u and Vos at
1 / (Rin Cint). The comparator decides on OUT at the strobe.

Two benches take the parameters at each corner from three block runs of the real cells: the
front end in five fixed states (calibration at codes 32 and 40, operation at x = 0, 0.5 and 1),
the demodulator and integrator stepped while the demodulator runs, and the charge amplifier's
supply rejection. The bench model then runs the whole channel once on transistors (calibration,
then x = 0, 0.5 and 1), runs the model with the logic in the same timeline, and compares OUT - VCM
at x = 0.5 through the same settled-level fit. The bench model_sweep runs no transistor channel.
It calibrates the model and runs its 41-point sweep and its offset sweep. The table gives the
parameters and figures of both benches in the CI run of section 5.

.. include:: model_parameters.rst

The model and the transistors may settle on codes one apart where the calibration threshold lies
within a few hundredths of a code of the null, as at slow_cold; the agreement row includes that
step.

10 Drawn core
=============

The charge amplifier sam_ca is drawn by a Magic script: the op-amp with a common-centroid,
interdigitated input pair between dummies in a guard ring, the eight Cf units and the trim array
in one MIM array with dummies, Rf and the reset resistor as high-resistance poly serpentines, and
the plate drivers on their RC-filtered supply. DRC is clean in KLayout and Magic, LVS matches 211
devices and 18 ports, and the cell measures 315.6 um x 243.8 um (CI run, section 5).

.. image:: sam_ca_layout.png

11 Open items
=============

Every figure not met yet stands in signoff/pending with its best figure, and CI prints that list.
At this release it holds no row of the specification. It holds one part of the specification not
built, the cascoded second stage of the op-amp (section 2.1), and the project's own items: the CI
cost over its budget, the residual-offset stretch row, the comparator's input lag, which no bench
prints yet, the leaf schematics still drawn with labels, the chopped excitation mode and the
drawing of the cells still simulated from their schematics.
