doorway-biquad datasheet
========================

doorway-biquad is a second-order gm-C filter for IHP SG13G2 whose function is set by static pins. From one input pin to one output pin it gives band-stop, all-pass, second-order high-pass, high-pass with a zero below or above f0, first-order high-pass or direct transfer. A 4-bit code sets f0 from about 195 kHz to 870 kHz at typical, in steps of about 10%, and the poles keep a Q of 0.707 at every code. No switch sits in the signal path. A function is chosen only by turning transconductors off or by setting the gain of a VGA to 0, 0.5, 1 or 2.

The IP is meant for removing a pilot tone from a low-speed monitor channel. It runs from 1.08 to 1.32 V over -40 to 85 C, draws about 320 uW at the top code, and needs a 2 uA reference current and a 0.60 V reference.

Every figure below names its source: the extracted layout of gm_core with the schematics of the other blocks (marked "extracted"), a block bench on schematic cells (marked "schematic"), or the Verilog-A model (marked "model"). It also names the run that made it.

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

The three OTAs and the VGA are built from one transconductor cell, a degenerated NMOS-input folded cascode, and are drawn in one common-centroid array (gm_core, 637.7 by 428.7 um). The code sets the current of every OTA and VGA cell through a binary-weighted mirror bank, so gm, and with it f0, follows the code while the ratios between the transconductors stay fixed. C1 and C2 are cap_cmim devices. The output buffer is a two-stage follower for a 2 pF load.

.. image:: gm_core.png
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

The mode and code pins are static. Change them only while you can tolerate a settling transient at the output (about 4 us when leaving direct transfer, row ``direct_leave``).

Modes
-----

With D(s) = s\ :sup:`2` C1 C2 + s C2 gm1 + gm1 gm2, gm1 = gm2 = gm and C2 = 2 C1, the pole frequency is f0 = gm / (2 pi sqrt(C1 C2)) with Q = 0.707. The response is read from vin to the filter node n3. The buffer adds less than 0.2 dB up to 10 f0.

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

The VGA gain reads 2/2.05 of its nominal value (0.971 at A = 1), because a fractional load of one twentieth of a cell corrects the notch for the capacitance on n3. The notch therefore sits within 1% of f0 rather than about 1% above it.
