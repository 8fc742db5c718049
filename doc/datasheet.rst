doorway-biquad datasheet
========================

doorway-biquad is a second-order gm-C filter for IHP SG13G2 whose function is set by static pins. From one input pin to one output pin it gives band-stop, all-pass, second-order high-pass, high-pass with a zero below or above f0, first-order high-pass or direct transfer. A 4-bit code sets f0 from about 195 kHz to 870 kHz at typical, in steps of about 10%, and the poles keep a Q of 0.707 at every code. No switch sits in the signal path. A function is chosen only by turning transconductors off or by setting the gain of a VGA to 0, 0.5, 1 or 2.

The IP is meant for removing a pilot tone from a low-speed monitor channel. It runs from 1.08 to 1.32 V over -40 to 85 C, draws 368 uW at typical in all-pass at the top code (row ``power``), and needs a 2 uA reference current and a 0.60 V reference.

Every figure below names its source: the extraction of the whole drawn cell (marked "extracted"), a block bench on schematic cells (marked "schematic"), or the Verilog-A model (marked "model"). It also names the run that made it. Figures from records made before the whole cell was drawn say so.

Block diagram
-------------

::

                 +------------------- C1 5 pF -------------------+
                 |                                               |
    vin --+-- n1 +--[VGA, A = 0, 0.5, 1 or 2]---------------- n4 |
          |      |                                         |     |
          |      +--[keeper gk (v1 - v3), DT only]-----+   |     |
          |                                            v   v     |
          +--[OTA3 gm3 (vcm - v1)]-------------------> n3 <------+---[buffer]--- vout (2 pF)
                                                      ^ |
                       n2 --[OTA1 gm1 (v2 - v3)]------+ |
                       ^                                |
                       +--[OTA2 gm2 (v4 - v3)]<--- n4, n3
                       |
                     C2 10 pF, bottom plate to vss through the C2 lead

    en, mode[2:0], code[3:0] --[mode_decoder]--> enables, VGA setting, 7-bit bank word
    iref 2 uA --[tune_bank]--> code current to the OTA and VGA cells

The three OTAs and the VGA are built from one transconductor cell, a degenerated NMOS-input folded cascode, and are drawn in one common-centroid array (gm_core, 863.1 by 678.9 um), which with the capacitors, the C2 lead, the buffer and the decoder makes one drawn cell of 1170.6 by 835.3 um. The VGA cells and OTA3, whose ratios set the notch position and the all-pass gain, use a variant of the cell with a 141 um2 output mirror, and OTA3 carries a twentieth of a cell more than OTA1. The code sets the current of every OTA and VGA cell through a binary-weighted mirror bank, so gm, and with it f0, follows the code while the ratios between the transconductors stay fixed. C1 and C2 are built from one 1 pF cap_cmim unit, 5 units for C1 and 10 for C2, and the vcm decoupling from 2 more. The model's card carries C1, C2 and their capacitance to ground as read from the circuit, so a change of the capacitors moves the model's f0 with the transistors'. The output buffer is a two-stage follower for a 2 pF load.

.. image:: doorway_biquad.png
   :width: 600

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - vin
     - in
     - signal, DC at vcm, from a source of 1 kOhm or less
   * - vout
     - out
     - buffered output, DC at vcm, for a load of up to 2 pF
   * - vcm
     - in
     - 0.60 V reference at every corner, gate loads only, source impedance up to 10 kOhm
   * - iref
     - in
     - 2 uA reference current into the block
   * - en
     - in
     - 1 turns the filter on; with en low every block is off
   * - mode[2:0]
     - in
     - function, static
   * - code[3:0]
     - in
     - f0 code, static
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

The mode and code pins are static. Change them only while you can tolerate a settling transient at the output (about 5 us when leaving direct transfer, row ``direct_leave``).

Modes
-----

With D(s) = s\ :sup:`2` C1 C2 + s C2 gm1 + gm1 gm2, gm1 = gm2 = gm and C2 = 2 C1, the pole frequency is f0 = gm / (2 pi sqrt(C1 C2)) with Q = 0.707. The response is read from vin to the filter node n3. The buffer's loss from n3 to vout grows with frequency, and the passband rows, which read vout at 10 f0, include it.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - mode[2:0]
     - Function
     - K(s)
   * - 000
     - direct transfer (DT)
     - 1, from a keeper cell that drives gk (v1 - v3) into n3 with C1 from n1
   * - 001
     - first-order high-pass (HP1)
     - s C1 / (s C1 + gm1) above a second pole that OTA2 at a fortieth of the code current holds far below the corner, which lies at 1.41 f0
   * - 010
     - second-order high-pass (HP2)
     - s\ :sup:`2` C1 C2 / D(s)
   * - 011
     - band-stop (BS)
     - (s\ :sup:`2` C1 C2 + gm1 gm2) / D(s), notch at f0
   * - 100
     - high-pass, zero below f0 (HPZ)
     - (s\ :sup:`2` C1 C2 + 0.5 gm1 gm2) / D(s), zero at 0.71 f0, gain 0.5 at low frequency
   * - 101
     - high-pass, zero above f0 (HPZ+)
     - (s\ :sup:`2` C1 C2 + 2 gm1 gm2) / D(s), zero at 1.41 f0, gain 2 at low frequency
   * - 110
     - all-pass (AP)
     - (s\ :sup:`2` C1 C2 - s C2 gm3 + gm1 gm2) / D(s), with gm3 = gm1
   * - 111
     - reserved
     - decoded as direct transfer

The VGA gain reads 2/2.1 of its nominal value (0.949 at A = 1), because a fractional load of one tenth of a cell, drawn as two cells of one twentieth each, corrects the notch for the capacitance on n3.

VGA and notch compensation
--------------------------

The VGA load is two diode-connected cells and stays on in every mode, so that n4 and the OTA2 input sit at vcm. The gain is set by the input cells alone, one, two or four of them for A = 0.5, 1 and 2, so the n4 pole and the Cp3 error are the same in every gain setting. Every VGA cell runs at the code current, and the n4 pole therefore keeps a fixed ratio to f0. A 100 fF cap_cmim on n4 holds the load-loop phase margin above 55 degrees.

The notch sits at sqrt(A (C1 + Cp3)/C1) f0, so the capacitance on n3 would put it high. A fractional load corrects A as a ratio of identical units. The inn side of every gm_cell is 20 identical fingers, one on inn and 19 on the cell's inq pin, which every cell ties to inn except the two fractional-load cells (xvfrac and xvfrac2). These tie inq to vcm, so each adds a twentieth of a cell to the load, at the code current, and A is 2/2.1 of its nominal value in every gain and at every corner (0.949 at A = 1 in the gm_core rows).

The VGA cells, the fractional load and OTA3 are gm_cell_ratio, a gm_cell whose output mirror has 16 times the area (141 um2). A and gm3/gm1 are ratios of these cells, and at code 0 each of them runs about 190 nA in weak inversion, where the mirror's Vt mismatch gives the largest current error. Their lags cancel in A, and OTA3 is off in band-stop, so the larger mirror costs no notch depth. OTA1 and OTA2 keep the 8.8 um2 mirror, because OTA1's lag acts on n3 as a negative capacitance and would move the notch. Every cell has tails of 100 um2. OTA3 carries a fraction of its own (xota3f, one finger of 20 on n1), which adds a twentieth of a cell to gm3 and raises the all-pass gain at f0 by about 0.2 dB.

The notch depth rests on the net excess phase at f0 of OTA1, OTA2 and the VGA. C2's bottom plate returns to vss through c2_lead, an nmos in triode at Vds = 0 in series with rppd. The triode device is biased from a diode-connected replica of the gm_cell input device that carries a copy of the code current, so the lead w C2 R follows the 1/gm part of a cell's 1/Gm, and the rppd follows the degeneration part. No lead is placed inside the cells. The block deck ``benches/lag_budget.sp`` prints each lag and the lead at codes 0, 8 and 15 at typical:

.. list-table::
   :header-rows: 1

   * - Code
     - f0
     - One cell
     - VGA
     - C2 lead
     - Net
   * - 0
     - 207.8 kHz
     - -29.3 mrad
     - -60.5 mrad
     - +121.6 mrad
     - +2.6 mrad
   * - 8
     - 457.6 kHz
     - -30.4 mrad
     - -64.2 mrad
     - +116.7 mrad
     - -8.4 mrad
   * - 15
     - 880.4 kHz
     - -13.6 mrad
     - -74.1 mrad
     - +101.4 mrad
     - +0.1 mrad


These figures come from the schematic cells with the wiring of the drawn core as wire loads (plain ngspice of the deck, typical). The lead is set by 44 triode units and 18 um of rppd, chosen on the extracted core, where it gives the widest notch over codes 8 and 15 at every corner and both temperature ends.

OTA1 and OTA2 count once each in the net figure. If you change a cell, the n4 capacitance or the bank, rerun this deck first and set the triode width and the rppd length of c2_lead so that the net stays near zero at all three codes. The decks ``lag_budget.sp`` and ``vga_pm.sp`` name the bank words of codes 0, 8 and 15, so update them whenever you regenerate the code table.

Using the filter
----------------

Drive vin from a source of 1 kOhm or less, DC-coupled at vcm, and load vout with up to 2 pF. Tie vcm to a 0.60 V reference; it only drives gates. Feed iref with 2 uA into the block. Set mode and code, then raise en. Row ``startup`` reads, in band-stop at code 8 with en high, how long vout takes after the end of a 10 us supply ramp to settle within 10 mV of its final value. In first-order high-pass the output does not settle within a few microseconds after power-up or after en rises: while the filter is off n2 sinks toward vss, and in HP1 only OTA2, at a fortieth of the code current, recharges C2. With en low every block is off and the decoder outputs are all 0, whatever mode and code are.

Choose the code whose f0 lies closest to the tone that you want to remove or pass. f0 depends on temperature as gm does, 1.06 to 1.19 times its value at 27 C when at -40 C and 0.88 to 0.95 times at 85 C, the larger change at the low codes (see `f0 against code and temperature`_), so a fixed tone is best placed on the code at the temperature where you need it most. If your tone lies between two codes, see `A pilot between two codes`_.

In direct transfer OTA1 to OTA3 are off and n2 is unused; it floats between the rails and is held near vcm so that leaving direct transfer settles within about 5 us (row ``direct_leave``).

Characteristics
---------------

The table gives every row of the specification and of the project, with the minimum, typical and maximum over the corners typ, slow_cold and fast_hot, over -40 and 85 C, codes and mismatch samples where the row asks for them. The minimum and the maximum each name where they were found, and each row names its source. The figures come from ``.ci/run`` on a clean clone of commit 62babb7 with an empty HOME, on the extraction of the whole drawn cell. The table is generated from that run's ``spec/values.csv`` by ``scripts/datasheet_table.py``. Stretch rows are marked, and ``gm_cell_excess_phase`` misses its own (see the README).

.. include:: datasheet_rows.rst

Passband gain of each mode
--------------------------

The passband gain of the high-pass modes is read from the source through its 1 kOhm to vout at 10 f0 (rows ``passband_hp1``, ``passband_hp2``, ``passband_hpz``, ``passband_hpzp``). Band-stop passes below and above its notch, and row ``notch_depth`` reads the notch at the filter node against the gain at 10 f0. Row ``allpass_gain`` reads n3 over the vin pin at f0 against 10 f0; from a source, the gain near 10 f0 of the top codes falls further, so there compare the all-pass at f0 with the gain below f0. The low-frequency gain of HPZ is 0.5 (-6.3 dB) and of HPZ+ is 2 (+5.7 dB), less the 2/2.1 of the VGA's fractional load. On the model of the cells before their resizing for code 0, at typ and 27 C (``make model-records`` of commit 54ac4c1, not read again from the new ``doc/records/model_modes.csv``), the passband of every mode lies between -0.38 and +0.14 dB at code 8 and between -0.52 and +0.15 dB over all 16 codes; the all-pass reads -0.48 dB at f0 at code 8.

.. image:: responses.png
   :width: 600

The plot shows vout/vin of every mode at code 8, typ and 27 C, from the pin and not from the source (bench ``responses``, ``make responses``, before the whole cell was drawn, on the extracted gm_core and the schematic of the other blocks; data in ``doc/records/responses_typ.csv``).

Direct transfer
---------------

In direct transfer vout follows vin from DC: C1 carries the signal above the keeper's corner and the keeper below it, so the gain is 1 at DC and C1/(C1 + Cp3) at high frequency. Rows ``direct_gain_flat`` and ``direct_gain_peak`` read the gain from 1 kHz to 10 f0 on the transistors; ``direct_step`` reads the least output after a 10 mV step as a fraction of the step; ``direct_offset`` is the DC offset at 3 sigma over 30 mismatch samples. On the model of the cells before their resizing (``make model-records`` of commit 54ac4c1) the gain from 1 kHz to 10 f0 stays within 0.40 dB at every code, corner and temperature end (the worst is fast_hot at code 15), and within 0.07 dB at code 8 and typ.

f0 against code and temperature
-------------------------------

.. image:: f0_code.png
   :width: 600

f0 is the -90 degree point of the second-order high-pass, read at the filter node on the transistors with the extracted gm_core, before the whole cell was drawn (``make model-records``, ``doc/records/model_f0.csv``, which also gives the model's f0 at the same points):

.. list-table::
   :header-rows: 1

   * - Code
     - typ, -40 C (kHz)
     - typ, 27 C (kHz)
     - typ, 85 C (kHz)
     - slow_cold (kHz)
     - fast_hot (kHz)
   * - 0
     - 246.7
     - 207.3
     - 182.9
     - 214.6
     - 213.6
   * - 4
     - 357.4
     - 304.6
     - 270.0
     - 308.9
     - 315.1
   * - 8
     - 518.3
     - 454.4
     - 408.4
     - 444.6
     - 479.4
   * - 12
     - 718.3
     - 653.5
     - 601.5
     - 610.4
     - 713.5
   * - 15
     - 917.2
     - 867.0
     - 821.0
     - 817.1
     - 974.8

The steps between codes run from 5.3% to 14.0% at typical (rows ``code_steps_smallest`` and ``code_steps_largest``, both stretch rows met).

The notch's position against f0 over mismatch
---------------------------------------------

.. image:: notch_position.png
   :width: 600

Row ``notch_position`` reads the notch against f0 at codes 0 and 8 on 30 fixed-seed mismatch samples at each corner, and holds mean plus and minus 3 sigma within 4%. The histogram shows every sample of ``.ci/run`` on a clean clone of commit 62babb7 with an empty HOME (extracted whole cell; data in ``doc/records/notch_position_samples.csv``, written by ``make notch-record``). The bench takes the notch from a complex quadratic through the lowest point of its sweep and its two neighbours.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Samples
     - Mean (%)
     - Sigma (%)
     - Mean - 3 sigma (%)
     - Mean + 3 sigma (%)
   * - typ
     - 0
     - 30
     - 0.08
     - 0.77
     - -2.22
     - 2.39
   * - typ
     - 8
     - 30
     - 0.23
     - 0.52
     - -1.34
     - 1.80
   * - slow_cold
     - 0
     - 30
     - -0.07
     - 0.93
     - -2.86
     - 2.72
   * - slow_cold
     - 8
     - 30
     - 0.16
     - 0.60
     - -1.64
     - 1.96
   * - fast_hot
     - 0
     - 30
     - 0.48
     - 0.72
     - -1.69
     - 2.65
   * - fast_hot
     - 8
     - 30
     - 0.44
     - 0.50
     - -1.07
     - 1.95

A pilot between two codes
-------------------------

A tone that lies between the f0 of two adjacent codes meets the notch's skirt on either side. The table gives the band-stop rejection of a fixed pilot placed at the geometric mean of the two codes' f0 at typ and 27 C, at the better of the two codes, on the model (``make model-records``, ``doc/records/model_pilot.csv``). Because f0 moves with temperature, the same pilot lands elsewhere at -40 and 85 C and at the other corners.

.. list-table::
   :header-rows: 1

   * - Codes
     - Pilot (kHz)
     - typ, -40 C (dB)
     - typ, 27 C (dB)
     - typ, 85 C (dB)
     - slow_cold (dB)
     - fast_hot (dB)
   * - 0-1
     - 220.4
     - 15.4
     - 22.8
     - 22.0
     - 31.0
     - 30.4
   * - 1-2
     - 246.7
     - 15.1
     - 24.2
     - 21.1
     - 32.2
     - 33.9
   * - 2-3
     - 271.3
     - 14.7
     - 26.4
     - 20.1
     - 35.0
     - 36.4
   * - 3-4
     - 293.8
     - 14.5
     - 27.9
     - 19.5
     - 33.9
     - 39.6
   * - 4-5
     - 324.1
     - 16.5
     - 22.6
     - 23.4
     - 24.9
     - 31.8
   * - 5-6
     - 353.5
     - 14.4
     - 32.2
     - 18.9
     - 33.4
     - 29.4
   * - 6-7
     - 387.3
     - 17.7
     - 22.1
     - 25.9
     - 21.9
     - 32.0
   * - 7-8
     - 433.8
     - 16.9
     - 25.6
     - 23.2
     - 26.2
     - 33.9
   * - 8-9
     - 472.5
     - 16.6
     - 28.2
     - 22.3
     - 32.4
     - 28.1
   * - 9-10
     - 515.5
     - 18.1
     - 25.3
     - 25.6
     - 32.0
     - 29.3
   * - 10-11
     - 569.4
     - 19.1
     - 25.4
     - 28.1
     - 36.0
     - 26.6
   * - 11-12
     - 626.0
     - 19.5
     - 27.3
     - 28.8
     - 34.2
     - 23.1
   * - 12-13
     - 686.0
     - 20.9
     - 26.9
     - 33.3
     - 30.8
     - 21.8
   * - 13-14
     - 754.2
     - 22.4
     - 27.1
     - 36.8
     - 29.0
     - 20.2
   * - 14-15
     - 828.9
     - 23.9
     - 27.9
     - 33.1
     - 34.0
     - 18.3

Between codes the rejection is 22 to 32 dB at typical and 27 C and falls to 14.4 dB at -40 C: for a rejection of 30 dB or more, the pilot has to sit on a code's f0 at the temperature that matters.

Input range
-----------

The largest swings inside the filter are not in the second-order high-pass. In all-pass at f0, OTA2 sees twice the input, and in HPZ+ at low frequency n3 carries twice the input, which also takes the buffer's tail close to the edge of saturation at slow_cold. Bench ``input_range`` plays each mode at code 8 at the tone where its nodes swing most, at 25, 50, 75 and 100 mVpp at the source, and reads HD2 to HD5 of vout and the least saturation margin of the buffer's devices (``make input-range`` before the whole cell was drawn, on the extracted gm_core and the schematic of the other blocks; every figure in ``doc/records/input_range.csv``). The input range is the swing at the source at which the largest harmonic reaches -40 dBc, interpolated between the swings; ">= 100" means that it stays below -40 dBc at 100 mVpp.

.. include:: input_range_rows.rst

.. image:: distortion.png
   :width: 600

Keep the swing at the source under about 30 mVpp in AP, 45 mVpp in HPZ+ and 95 mVpp in band-stop, and under 100 mVpp in the other modes, for harmonics below -40 dBc at every corner. Rows ``hd3_40mvpp`` and ``hd3_100mvpp`` give HD3 in HP2 at 4 f0 over the corners.

Verilog-A model
---------------

``model/doorway_biquad.va`` is the biquad's nodal equations in continuous time: n1 to n4 with C1, C2 and Cp3, gm1 to gm3 and the keeper as voltage-controlled currents, the VGA's ratio A, the node conductances, each transconductor's excess phase as a pole, and the buffer as a follower with its own pole. ``make model`` compiles it with OpenVAF to ``build/model/doorway_biquad.osdi``. Its parameters come from block benches at the same corner (bench ``model``, ``model/model_bench.py``) on the extraction of each drawn block (``make pex``), which write one model card for each code, ``model_cards.spice``, into the run's folder. The wiring of the top cell, under 15 fF on each filter node, is the only part of the drawing that the model does not see; the f0 it is compared with comes from the extraction of the whole cell. To use it, load the OSDI file in ngspice (``pre_osdi``), include the cards of your corner and instance the model with the mode as an instance parameter. Its pins are vin, vout, vcm and the filter node n3; every voltage is taken against vcm, so drive vcm from a voltage source:

::

    .include model_cards.spice
    nfilter vin vout vcm n3 doorway_biquad_code8 mode=3
    cload vout 0 2p
    .control
    pre_osdi build/model/doorway_biquad.osdi
    ...

The model's f0 agrees with the transistors' within 3% at every code and corner (row ``model_f0``, in the table above). In the long records (``make model-records``, ``doc/records/model_f0.csv``) the largest difference over typ at -40, 27 and 85 C and the slow_cold and fast_hot corners is 0.57%. Use the model for long records and system runs: responses at every code, f0 against temperature, a pilot between codes. It carries no noise, no distortion, no supply and no decoder: the mode is a parameter, not a pin.

Mode decoder
------------

The decoder (``rtl/mode_decoder.sv``) is combinational. Yosys maps it to 48 sg13g2 standard cells (``make decoder``), and the kit's stock OpenROAD flow places and routes that mapped netlist without port buffers (``make flow``), which adds two buffers. The whole cell holds the routed layout, so the sign-off simulates the decoder's extracted transistors, and LVS matches them against the netlist of the routed design (``build/spice/mode_decoder_routed.spice``). With en low every output is 0.

.. list-table::
   :header-rows: 1

   * - Output
     - Drives
     - High, with en high
   * - bias_en
     - tune_bank and buffer
     - always
   * - ota_en[0], ota_en[1], ota_en[2]
     - the cells of OTA1, OTA2 and OTA3
     - as in the mode table
   * - ota2_keep
     - tune_bank, which sets OTA2 to a fortieth of the code current
     - HP1
   * - dt_keep
     - keeper and hold
     - DT and the reserved mode 111
   * - vga_load
     - VGA load and fractional load
     - always
   * - vga_seg[0], vga_seg[1], vga_seg[2]
     - VGA input cells, 1, 1 and 2 of them
     - 001 for A = 0.5, 011 for A = 1, 111 for A = 2
   * - word[6:0]
     - tune_bank
     - the bank word of the code table


``make logic`` (the sign-off bench ``logic``) runs two Icarus testbenches, each on the RTL and on the mapped netlist of ``make decoder`` with the kit's cell models, and adds the counts of the two netlists. The testbench drives all 256 combinations of en, mode and code and compares every output with a mode table of its own and with the words that it reads from the committed code table (``failures``). The reset test starts with every input unknown and counts the outputs that are still X or Z where they must be known (``unknown_outputs``):

.. list-table::
   :header-rows: 1

   * - Step
     - en
     - mode
     - code
     - Outputs that must be known
   * - 1
     - X
     - X
     - X
     - none
   * - 2
     - 0
     - X
     - X
     - every output
   * - 3
     - 1
     - 000 to 111 in turn
     - X
     - every output but word
   * - 4
     - 1
     - 000 to 111 in turn
     - 8
     - every output


Note that the RTL sends an unknown mode to the default branch of its case statement, so an ungated output can look known there. The mapped netlist carries X through its gates and is the stricter of the two.

``make flow`` runs the kit's stock OpenROAD flow on the decoder into ``build/flow`` (``scripts/decoder_flow.sh``, with ``flow/config.mk``, ``flow/constraint.sdc`` and ``flow/pins.tcl``, which puts the inputs on the left side and the outputs on the right side of the block), then times the routed netlist with OpenSTA at the slow and the fast corner with a 5% derate (``flow/timing.tcl``). The decoder is combinational, so the constraint times its paths against a virtual clock of 20 ns with 4 ns of input and output delay. The bench prints the routing violations and the worst setup and hold slack (rows ``flow_violations``, ``flow_setup_slack``, ``flow_hold_slack``). The sign-off bench ``flow`` runs the same script into a folder of its own, with the same seed and inputs, so that the block placed in the top cell is never rebuilt during a sign-off.

Layout
------

The IP is one drawn cell, ``doorway_biquad``, which the main configuration simulates from its extraction. The top-level script (``layout/doorway_biquad.py``) places gm_core, filter_caps to its left at the end of the filter-node channel, the C2 lead under C2's bottom-plate exit, the buffer under the lead beside the n3 wire, and the decoder's routed layout from the stock flow below and to the left, and joins them with straight wires. The filter nodes leave gm_core's channel on Metal4 straight into filter_caps, whose ports sit at the heights of the channel tracks. The decoder's outputs run under gm_core on Metal3 and rise on Metal5 to the bank, or up the gap beside gm_core to the channel, and the bank currents for the buffer and the lead run back above the decoder. The wiring that the top cell adds is 14.5, 6.9, 14.9 and 0.6 fF on n1 to n4 (row ``top_wiring_filter_nodes``, under 40 fF).

.. list-table::
   :header-rows: 1
   :widths: 24 26 20 30

   * - Block
     - Size
     - Area
     - Drawn by
   * - gm_core
     - 863.1 by 678.9 um
     - 585,997 um2
     - ``layout/gm_core.py``
   * - filter_caps
     - 239.8 by 184.0 um
     - 44,120 um2
     - ``layout/filter_caps.py``
   * - c2_lead
     - 104.0 by 20.8 um
     - 2,168 um2
     - ``layout/c2_lead.py``
   * - buffer
     - 53.4 by 113.6 um
     - 6,070 um2
     - ``layout/buffer.py``
   * - mode_decoder
     - 141.1 by 151.2 um
     - 21,337 um2
     - the stock flow (``make flow``)
   * - doorway_biquad, the whole cell
     - 1170.6 by 835.3 um
     - 977,870 um2
     - ``layout/doorway_biquad.py``

The blocks take 659,700 um2, two thirds of the whole cell's bounding box. The rest is the space below filter_caps and around the decoder, which sits under the level of gm_core so that its outputs reach the bank along straight wires below gm_core. The figures are the bounding boxes of the layouts that ``make layout`` writes; the area of each drawn block is also the figure ``CELL.area_um2`` of its sign-off configuration.

.. image:: doorway_biquad.png
   :width: 600

gm_core holds the 15 transconductor cells, the keeper and the hold cell in two rows in common centroid, with the tune_bank beside them. The layout guide (``doc/layout.md``) describes each drawing.

.. image:: gm_core.png
   :width: 600
