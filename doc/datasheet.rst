texwur datasheet
================

texwur is the RF front end of a wake-up receiver, a hard SKY130 macro. It
takes a 50 ohm antenna signal at 400 to 900 MHz to a differential I/Q
baseband around a 2 MHz IF, with more than 18 dB of voltage gain, for an
OOK detector. It sleeps at leakage level with ``en`` low and is awake within
1 us of ``en`` rising.

The band follows the LO. A shunt 4-phase N-path bank (four lvt switches with
80 pF MIM capacitors) sits at the input node X of a noise-cancelling
common-gate/common-source balun LNA, where it presents a high impedance near
f_LO and about its switch resistance elsewhere. The LNA's two outputs drive a
current-driven 4-phase passive mixer through coupling capacitors. Each of its
four outputs has a 10 pF capacitor to vss for the currents at 2 f_LO and
above, and a common-gate current buffer whose load R_B || C_B sets a 3.4 MHz
baseband pole. The LO path is built from transistors: a clock receiver and a
TSPC divide-by-two take the 2 f_LO clock to I and Q, static gates form four
non-overlapping 25 % phases, and tapered drivers serve the bank and the
mixer apart. The LO path sits behind an hvt header that ``en`` opens.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - rf_in
     - input
     - 50 ohm antenna, DC-blocked on chip by 40 pF
   * - clk_p, clk_n
     - input
     - complementary rail-to-rail clock at 2 f_LO (0.8 to 1.8 GHz)
   * - en
     - input
     - CMOS enable, high is awake
   * - ibias
     - input
     - 20 uA reference sunk while awake
   * - bb_ip, bb_in
     - output
     - I baseband, differential, for a 1 pF detector input
   * - bb_qp, bb_qn
     - output
     - Q baseband, differential, for a 1 pF detector input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - f_LO
     - 400 to 900 MHz
   * - Clock
     - 0 V to vdd at 2 f_LO, 50 ps edges (10 to 90 %), 100 ohm source, 48 to 52 % duty
   * - ibias
     - 20 uA, switched with ``en`` through a 1 Mohm source
   * - en
     - 0 V or vdd, 1 ns edges
   * - Baseband load
     - 1 pF on each output
