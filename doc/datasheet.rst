Fraquil bias generator
======================

Fraquil biases the preamplifiers of a multi-channel SiPM readout chip on SKY130. It
sinks eight currents of 20 uA, one for each channel, whose noise from 1 kHz to 10 MHz
stays under 10 nA rms and which the production tester trims once, through a test
mode, to within 3%.

Design
------

A beta-multiplier core with a res_high_po source resistor sets one current and holds
the gm of its devices constant over temperature. Its cascoded PMOS mirror lines (vbp
and vbpc) feed a 6-bit trim DAC of cascoded, binary-weighted PMOS legs on top of a
fixed base leg, which makes the 20 uA master current. A half-unit rounding leg is off
during the trim search and on once the search is done and in normal mode, so the
trimmed current sits within half a step of the target. The core has its own start-up
circuit and is held off while en is low.

The master current enters the array, a single row of ten identical source-degenerated
low-voltage cascode units with dummies at both ends, drawn as a common centroid. The
master unit has its bottom gates on its cascode drain (wide-swing connection) and
sets the gate line vgm. The gate line reaches the
eight sinks and the test unit (vgf) through a low-pass filter near 130 Hz, made of
R_f (one res_xhigh_po serpentine) and C_f (MOS capacitors). The core, the DAC and the
master therefore add almost nothing to the channel's noise band. A bypass switch
across R_f is closed while settle is high or en is low, so the filter charges in a few
microseconds after enable, after power-up and after a change of code.

In test mode the test unit's current is copied by a cascoded pfet_01v8_lvt diode and
mirror into a high-impedance node, where it meets the current that the tester draws
out of pad through a common-gate input. A clamp keeps the common-gate device in
saturation whatever the decision, so the pad voltage does not move and the tester's
capacitance stores no decision. An inverter chain gives cmp. Outside test mode the
comparator is powered down and the test unit runs into a diode of its own, so leaving
test mode puts no charge on vgf.

The trim search is a successive approximation over code[5:0] in SystemVerilog,
clocked by the tester's tclk. It keeps a bit while cmp is low (the copy is below the
pad current), so it ends on the largest code below the target, and the rounding leg
then centres the result. The DAC follows the search while tmode is high and code_in
otherwise.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - in
     - Enable. Low holds the core off, vgm at vss and the bypass closed, so the sinks
       draw nothing.
   * - settle
     - in
     - Closes the filter bypass. Held high for 10 us after enable or the end of
       power-up and after a change of code_in, and for the whole search.
   * - tmode
     - in
     - Test mode: comparator on, DAC driven by the search, rounding leg off until the
       search is done.
   * - tclk
     - in
     - Clock of the search, 100 kHz nominal.
   * - trst_n
     - in
     - Resets the search, active low.
   * - code_in[5:0]
     - in
     - Trim code in normal mode, from the chip's configuration register.
   * - code_out[5:0]
     - out
     - Result of the search, valid while done is high.
   * - done
     - out
     - High once the search has ended.
   * - pad
     - in
     - Tester current. 20 uA is drawn out of the pad in test mode.
   * - out[7:0]
     - out
     - Sink drains, 20 uA each into the channels' loads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply (vdd)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -30
     - 27
     - 85
     - C
   * - Output node voltage (out[7:0])
     - 0.5
     -
     - 1.3
     - V
   * - Trim temperature and supply
     -
     - 27, 1.8
     -
     - C, V
   * - Tester current drawn out of pad, test mode
     -
     - 20
     -
     - uA
   * - tclk frequency
     -
     - 100
     -
     - kHz

The benches load each output with the channel's diode-connected load, a
pfet_01v8_lvt of W/L 5/1 from the channel supply, and put 50 pF and 10 MOhm on the
pad beside the tester's current source.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V,
-30 C) and fast (ff, resistors and capacitors low, 1.98 V, 85 C). Rows marked 27 C
run at the corner's process and supply and at 27 C, as the production trim does. The
table is generated from the tables of one sign-off run of each configuration.

In the whole-circuit configuration the array is simulated from its Magic extraction
(capacitance only) and the core, the DAC, the comparator and the logic's kit cells from
their schematics with estimated wire loads. signoff labels those rows "met on the
schematic", because not every block has a layout. The array's own configuration
simulates its extraction alone. The trim search's rows come from its RTL in Icarus.

The model rows (``model_noise``, ``yield``) come from the model bench, which runs at
tt only. The logic and flow rows come from commands with no corner, which signoff
files under tt. The flow's own timing is at the slow corner (ss, 100 C, 1.60 V) and
the fast corner (ff, -40 C, 1.95 V) of the kit's sky130_fd_sc_hd Liberty, with a 5%
derate, after the stock OpenROAD flow has routed the search.

.. include:: characteristics.rst
   :end-before: .. drift table

The settling rows that read 0 had every output within 1% of its final value already
when the ramp ended or test mode was left.

Trim procedure
--------------

The tester trims each chip once, at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - Pins
   * - Enable and settle
     - en high, settle high for 10 us after enable or the end of power-up.
   * - Enter test mode
     - trst_n pulsed low, tmode and settle high, 20 uA drawn out of pad.
   * - Search
     - Seven rising tclk edges at 100 kHz (70 us). The first edge only loads bit 5.
   * - Read the result
     - code_out[5:0] once done is high.
   * - Leave test mode
     - tmode and settle low together, at least 5 us after done rises.
   * - Normal mode
     - code_out written to the configuration register that drives code_in, and settle
       high for 10 us after the change of code_in.

The tester must also keep to these rules:

- settle stays high for the whole search, because each trial reaches the gate line
  only through the bypass.
- tmode and trst_n change at least 100 ns away from a rising tclk edge.
- A second entry into test mode keeps the result, and a new search needs a trst_n
  pulse. Leaving test mode after a second entry settles as the first exit does (row
  ``settle_tmode_reentry``).

Trimmed current over temperature
--------------------------------

The core holds gm constant, not current, so a chip trimmed at 27 C carries about 14%
less current at -30 C and about 14% more at 85 C. At a fixed code the gm of a replica
channel device moves by much less over the same range (row ``gm_temperature`` above).
The table gives the code that the search finds at 27 C and 1.8 V at each corner, the
current there, and the current at the corner's own supply and temperature with that
code. It comes from the operating points of the settle bench in the same sign-off run
as the electrical characteristics.

.. include:: characteristics.rst
   :start-after: .. drift table

.. figure:: datasheet/drift.png
   :width: 600

   Mean output current of a chip trimmed at 27 C and 1.8 V, against temperature at
   1.8 V. Bench ``drift`` at tt, slow and fast process (ss with resistors and
   capacitors high, ff with resistors and capacitors low), schematic blocks with the
   extracted array, from the curve runs. Against 27 C the current moves by -13.8 and
   +13.5% at tt (17.27 and 22.76 uA), -13.7 and +13.4% at slow, and -14.1 and +14.0%
   at fast, at -30 and 85 C.

Area
----

The array (fq_array) is drawn and measures 44,963 um2, signoff's
``fq_array.area_um2`` in the same sign-off run. The core, the DAC, the comparator and
the trim logic are not drawn yet, so the block has no total area.

.. figure:: fq_array.png
   :width: 100%

   Layout of fq_array: the row of 22 columns, twenty unit fingers and a dummy at each
   end (left), C_f in four rows (middle) and the R_f serpentine (right). Drawn by
   KLayout from the GDS of ``make layout``.

Curves
------

The curves of the circuit come from ``make curves`` runs on the working tree of
commit 70c08bc, and the two curves of the model from the same target's model bench
run on the tree of commit 502e55c. Both trees hold the circuits of the sign-off run.
``make datasheet-plots`` draws them. In every curve run the array is simulated from its extraction and
the core, the DAC and the comparator from their schematics.

Output current against trim code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/codes.png
   :width: 600

   Mean output current against code_in with the rounding leg on, one operating point a
   code, at 27 C and 1.8 V. Bench ``codes`` at tt, slow and fast process, schematic
   blocks with the extracted array. The DAC covers 13.08 to 28.76 uA at tt, 11.33 to
   24.93 uA at slow and 15.75 to 34.63 uA at fast. A step is 1.91% of the current from
   code 0 to 1 and 0.87% from code 62 to 63 at every process. The eight outputs are
   equal in these runs, which draw no mismatch.

Settling
~~~~~~~~

.. figure:: datasheet/settle.png
   :width: 600

   Departure of each output from its normal-mode operating point after enable (left)
   and after test mode is left at the trimmed code with tmode and settle falling
   together (right), with the 1% window. Bench ``settle`` at tt, schematic blocks with
   the extracted array. The outputs stay within 1% from 5.5 us after enable, and the
   exit moves them by at most 0.055%.

Output compliance
~~~~~~~~~~~~~~~~~

.. figure:: datasheet/compliance.png
   :width: 600

   Change of each output's current as its node is swept from 0.5 to 1.3 V, at the
   trimmed code. Bench ``compliance`` at slow (the specification's corner) and tt,
   schematic blocks with the extracted array. The change is 0.059% at slow and
   0.072% at tt.

Noise density
~~~~~~~~~~~~~

.. figure:: datasheet/noise.png
   :width: 600

   Current noise density of output 0 into its channel load at the code that the
   operating-point trim finds (28), from .noise of the whole circuit and from the model.
   Bench ``model`` at tt, schematic blocks with the extracted array, R_f's thermal noise
   added explicitly. The two densities differ by at most 1.2% (in A/sqrt(Hz)) over the
   band, and the integrated noise is 5.06 nA rms in both.

The model sums the sink's noise source by source. At tt the unit's two bottom devices
give 58% of the noise power and its six source resistor strips 40%. The cascode, the
cascode bias line, R_f and everything that the gate line carries from the master, the
DAC and the core stay under 1% each, because the filter's corner (128 Hz) lies well
below the band.

Predicted post-trim distribution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/post_trim.png
   :width: 600

   Worst output error after the trim search over the eight outputs and the supplies
   1.62, 1.8 and 1.98 V, for 10,000 chips drawn by the model (fixed seed), with the 3%
   limit. Bench ``model`` at tt. The mismatch and process sigmas come from 20
   fixed-seed samples of the blocks (schematic blocks with the extracted array).

Every one of the 10,000 chips passes. Before the trim the outputs at the reset code
(32) average 21.05 uA with a chip-to-chip sigma of 1.5%, and after it 20.00 uA with a
sigma of 0.42% and a worst chip at 1.43%. The model's chips are drawn at the tt corner
only, so the spread between process corners (up to 29% before trim at the fast corner
in the trim bench) is not part of this distribution.

Not covered
-----------

- Resistance in the array's wiring. The extraction is of capacitance only, and the
  drop along the vss rail under the units is a hand estimate (below 0.05 mV, 0.02%).
- R_f's temperature coefficient. The kit's res_xhigh_po loses it in ngspice, so R_f
  reads the same at every temperature.
- The noise of the clocked search, which is idle in normal mode. ngspice has no
  periodic noise analysis.
