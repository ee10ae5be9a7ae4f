sram16x16
=========

sram16x16 stores 16 words of 16 bits in an array of 6T bitcells that holds
and reads its data at 0.6 V. A cycle starts on the rising edge of CLK. While
CLK is low, every bitline pair is precharged to VDD. There is no column
multiplexer, so a write drives every column of the selected row.

Only the bitcell and its strap cells are built so far. The parts below are
described as they will be built, so that you can see the rules each part
must keep. Their rows stand in ``signoff/pending`` until they exist.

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

Input latches
-------------

A, D and WE pass through latches that are transparent while CLK is low and
closed while it is high. The decoder, the write drivers and the boost control
therefore see the values at the rising edge for the whole cycle, even when
you drive the inputs from flip-flops on the same clock. The datasheet will
state the setup and hold times of these latches, and the pattern bench
changes every input right after the hold time.

Write cycle
-----------

With WE high at the rising edge, the write drivers pull one bitline of each
column to VSS and the selected wordline rises to VDD. The boost rail VWL is
then disconnected from VDD and kicked by a capacitor, so the wordline rises
above VDD for the 100 ns write window.

Two limits hold the boost. The highest rise of any wordline must stay at or
under 100 mV at every corner (rows ``wl_boost_tt``, ``wl_boost_ss`` and
``wl_boost_ff``). The boost held throughout the 100 ns window, taken as the
least rise over that window of every written wordline in every write, must
stay at or above the 4 sigma write need of the same corner (own rows
``boost_held_tt``, ``boost_held_ss`` and ``boost_held_ff``). A boost that
peaks high and then leaks away therefore fails even when its peak passes.

Read cycle and clock
--------------------

The wordline rises with the replica wordline, and sense enable fires when
the replica bitline crosses its detector's threshold. The least clock high
time in the datasheet is the greater of two times: the full write window,
and the read time at ss and -40 C with a replica column 4 sigma slow, up to
data held in the output latches. The own row ``clock_high_time`` holds the
pattern bench's clock to that figure.

Pattern test
------------

The pattern bench starts from unknown cell states, writes all 16 words, reads
all 16 back, writes the inverse data and reads again. The data is a
checkerboard whose low four bits are XORed with the word's address, so that
every word differs from every other and a decoder fault that maps two
addresses onto one row is read back wrong. Every word is written before any
word is read.
