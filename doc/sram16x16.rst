sram16x16
=========

sram16x16 stores 16 words of 16 bits in an array of 6T bitcells that holds
and reads its data at 0.6 V. A cycle starts on the rising edge of CLK. While
CLK is low, every bitline pair is precharged to VDD. There is no column
multiplexer, so a write drives every column of the selected row.

The bitcell, its strap cells, the primitives, the array and the column
periphery are built so far. The parts after the array are described as they will be built, so that
you can see the rules each part must keep. Their rows stand in
``signoff/pending`` until they exist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - CLK
     - in
     - a cycle starts on the rising edge
   * - WE
     - in
     - write when high at the rising edge, else read
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - Q[15:0]
     - out
     - read data, held until the next read
   * - VDD, VSS
     - supply
     - 0.6 V

Bitcell
-------

The bitcell is the 6T cell with every channel 0.07 um longer than the least
(uniform upsize dL = 0.07 um): pull-down and access devices
nfet_01v8_lvt 0.42/0.22 um, pull-ups pfet_01v8_lvt 0.42/0.42 um. It is
1.980 um wide and 2.395 um high (4.742 um2, 1.081 times the
minimum-length cell). The figures below are from the sign-off run of
2026-12-25 on the extracted cell, 40 mismatch samples at each corner, at
0.6 V. The SNM figures are mean minus 4 sigma, the write boost is mean plus
4 sigma, and the read current is taken at mean minus 4 sigma of its log10.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, -40 C
     - ff, 125 C
   * - Read SNM, 4 sigma (mV)
     - 117.0
     - 108.0
     - 74.8
   * - Hold SNM, 4 sigma (mV)
     - 120.9
     - 172.4
     - 77.7
   * - Least write boost, 4 sigma (mV)
     - 47.3
     - 62.7
     - -2.7
   * - Read current, 4 sigma (nA)
     - 122
     - 5.2
     - 846
   * - Read current over the leakage of 15 cells, 4 sigma
     - 6380
     - 394000
     - 168
   * - Static power, mean (pW)
     - 125
     - 0.0053
     - 70100
   * - Static voltage noise margin SVNM, mean (mV)
     - 349
     - 311
     - 361
   * - Static current noise margin SINM, mean (uA)
     - 0.65
     - 0.052
     - 3.09
   * - Write-trip voltage WTV, mean (mV)
     - 186
     - 232
     - 151
   * - Write-trip current WTI, mean (uA)
     - 0.37
     - 0.014
     - 1.16

SVNM, SINM, WTV and WTI are the N-curve margins of Grossar et al., "Read
stability and write-ability analysis of SRAM cells for nanometer
technologies", taken from the read N-curve (WL, BL and BLB at VDD) of each
storage node, the worse node of each sample. The write boost is the rise of
WL above VDD that the cell needs to be written within the 100 ns write window
and to keep the data after WL falls. A negative figure means that the cell
is written with WL below VDD.

Array
-----

The core is ``array16x16``, 47.250 um wide and 45.560 um high with its guard
ring (2152.7 um2). Its 18 rows of 2.395 um are a dummy row, core rows 0 to
15 and a dummy row. Each row holds, from left to right, a strap column,
three load columns, a cut strap, the replica column, a cut strap, columns 0
to 7, a strap column, columns 8 to 15 and a strap column. The cut straps
carry no wordline, so RWL reaches only the replica column, and the array's
wordlines only columns 0 to 15.

.. list-table::
   :header-rows: 1

   * - Port
     - Where it leaves the array
     - Use
   * - WL0 to WL15
     - right side, metal 2
     - wordlines of the core rows
   * - RWL
     - bottom, metal 2
     - replica wordline; turns on the replica cells of rows 0 to 3
   * - BL0 to BL15, BLB0 to BLB15
     - bottom, metal 2
     - bitline pairs, 18 cells each
   * - RBL, RBLB
     - bottom, metal 2
     - replica bitline, loaded by the three load columns, and its pair
   * - VDD, VSS
     - bottom, metal 2 of every strap column
     - supplies; the P+ guard ring is tied to VSS

The replica bitline carries 1.05 times the differential capacitance of 4
bitline pairs at tt (row ``replica_load``, at least 0.9 and at most 1.2), so
the four replica cells, each holding 0 with its own pull-down, take it down
at the speed of a median cell's pair. The wiring of an inner bitline is
9.15 fF, its whole capacitance with its devices 12.75 fF, and 15.72 fF
against its pair in antiphase. The figures are from the sign-off run of the
array's landing (``doc/runs/signoff-2026-12-25-array.md``).

Column periphery
----------------

Under every two columns stands one slice, ``column_io``, 3.960 um wide and
132.710 um high, and under every strap column a strap slice 1.040 um wide,
placed by the same plan as the array's columns. Per column the slice holds a
precharge and equaliser on PCH_B, two keepers, a write driver on WE_EN and
D, a StrongARM sense amplifier on the matched pair fired by SAE, and an
output latch that holds Q from one read to the next.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - PCH_B
     - in
     - low: both bitlines of every column pulled to VDD and to each other
   * - WE_EN
     - in
     - high: the write drivers pull BL (D low) or BLB (D high) to VSS
   * - D0, D1
     - in
     - the data of each column; must not move in a read from the rise of
       the wordline to the fall of SAE
   * - SAE
     - in
     - rising edge: the sense amplifiers decide; high: Q takes the decision
   * - Q0, Q1
     - out
     - the data read, held while SAE is low until the next read

D runs over the bitlines on metal 4 and couples to them unevenly (D0 to
BLB1 3.30 fF and to BL1 0.055 fF, D1 to BL1 3.20 fF and to BLB1 1.41 fF,
in the design review's reading of the extraction), so a D that moves in a
read moves a bitline difference by 20 to 40 mV. The input
latches of the control hold D through the cycle, and the pattern bench's
pass with late inputs covers it.

The first column of the datasheet is the timing that bench ``column_rw``
gives the extracted ``column_pair`` (columns 6 to 9 with their slices),
with the wordline driven at VDD and no boost. It is the bench's own timing;
the control will set the block's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Precharge
     - Write pulse
     - SAE after WL
     - SAE high
   * - tt, 27 C
     - 25 ns
     - 100 ns
     - 30 ns
     - 120 ns
   * - ss, -40 C
     - 300 ns
     - 300 ns
     - 300 ns
     - 1200 ns
   * - ff, 125 C
     - 12 ns
     - 50 ns
     - 10 ns
     - 45 ns

This timing holds at VDD = 0.6 V. On the extracted ``column_pair`` at ss,
-40 C and 0.57 V, the low end of the supply range, it fails: the precharge
after a write falls short, so a bitline pulled low in a write is not
precharged when the next read starts, and bits are read back wrong.

With that timing, in the sign-off run of the column periphery's landing
(``doc/runs/signoff-2026-12-25-column.md``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits read wrong
     - Bitline difference at SAE
     - SAE to Q settled
     - Write, WE_EN to bitline under 10 % VDD
     - Precharge after a write, to 10 mV of VDD
   * - tt, 27 C
     - 0
     - 209.6 mV
     - 66.6 ns
     - 5.7 ns
     - 17.2 ns
   * - ss, -40 C
     - 0
     - 182.5 mV
     - 455.6 ns
     - 28.5 ns
     - 195.8 ns
   * - ff, 125 C
     - 0
     - 273.6 mV
     - 23.9 ns
     - 2.3 ns
     - 7.8 ns

The sense amplifier's offset, with the bitlines held by sources, 40 samples
at each corner in the same run, is at most 26.8 mV as the mean's size plus
4 sigma (column 1 at ff) against the 30 mV that the read margin is held
against; at tt it is 22.0 mV (column 0) and 19.7 mV (column 1).

Input latches
-------------

A, D and WE pass through latches that are transparent while CLK is low and
closed while it is high. The decoder, the write drivers and the boost control
therefore see the values at the rising edge for the whole cycle, even when
you drive the inputs from flip-flops on the same clock. The datasheet states
the setup and hold times of these latches, and the hold time must be at most
1 ns (own row ``input_hold``).

The pattern bench has a pass with late inputs, in which reads and writes are
mixed so that WE changes often. In every cycle of that pass the inputs move
to other values right after the hold time, and in some cycles they carry a
wrong value until the setup time before the next edge. No bit may be read
back wrong (own row ``late_input_errors``), and at least 512 bits must be
compared in that pass (own row ``late_input_bits``).

Write cycle
-----------

With WE high at the rising edge, the write drivers pull one bitline of each
column to VSS and the selected wordline rises to VDD. The boost rail VWL is
then disconnected from VDD and kicked by a capacitor, so the wordline rises
above VDD. The wordline stays high for 100 ns after the kick, which is the
write window of the bitcell's write need.

Two limits hold the boost. The highest rise of any wordline must stay at or
under 100 mV at every corner (rows ``wl_boost_tt``, ``wl_boost_ss`` and
``wl_boost_ff``). The held boost, taken as the least rise over the 100 ns
from the kick of every written wordline in every write, must stay at or
above the 4 sigma write need of the same process (own rows
``boost_held_tt``, ``boost_held_ss``, ``boost_held_ff`` and their
``boost_held_headroom`` goals). A boost that peaks high and then leaks away
therefore fails even when its peak passes.

The specification pairs low capacitance only with ff, where writes are
easy, while the kick capacitor gives least boost at low capacitance. The own
corner ``tt_lowc`` (tt, 27 C, low R and C) therefore holds the held boost at
low capacitance against the tt need (row ``boost_held_tt_lowc`` and goal
``boost_held_headroom_tt_lowc``).

Read cycle and clock
--------------------

The wordline rises with the replica wordline, and sense enable fires when
the replica bitline crosses its detector's threshold. The datasheet gives the
least clock high time as one fixed number, the greater of the write window
and the read time at ss, -40 C and 0.57 V (the low end of the supply range)
with a slow replica column, up to data held in the output latches. The clock
low time must cover the precharge after a write under the same conditions,
because that is where the column is slowest. The bench runs the read at that
fixed high time with the k replica cells made slow on purpose, their read
current lowered to the mean minus 4 sigma of the mean of k cells from the
``iread_log`` statistics.
The own row ``clock_high_slack_ss`` holds the fixed high time less that read
time at or above 0 ns.

Pattern test
------------

The pattern bench starts from unknown cell states, writes all 16 words, reads
all 16 back, writes the inverse data and reads again. The data is a
checkerboard whose low four bits are XORed with the word's address, so that
every word differs from every other and a decoder fault that maps two
addresses onto one row is read back wrong (own row ``pattern_words``). Every
word is written before any word is read. The pass with late inputs follows.
