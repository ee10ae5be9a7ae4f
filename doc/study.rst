Study
=====

The study repeats the paper "Channel Length Upsize for Robust and Compact
Subthreshold SRAM" for SKY130 at 0.6 V. It follows the paper's Table I,
Fig. 1, Fig. 2 and Fig. 5 with the kit's models in place of the paper's 45 nm
predictive technology. It starts with the two devices of the bitcell, the
nfet_01v8_lvt of the pull-down and access devices and the pfet_01v8_lvt of
the pull-up, because their subthreshold figures decide how a longer channel
changes the cell.

Device study
------------

The device study repeats Fig. 1 and Fig. 2 of the paper (Section II). It
gives the figures of the paper's Eq. (1),

.. math::

   I_{sub} = I_0 \cdot 10^{(V_{gs} + \eta V_{ds})/S} \cdot (1 - e^{-V_{ds}/U_{th}})

for both lvt devices against channel length, and the spread of their
threshold voltage and currents under the kit's mismatch. Every figure in
this section comes from ``python3 sizing/device_study.py``, run of
2026-12-24, which writes the table ``sizing/device_study.csv`` and both
plots. You can run it again in 3 to 4 minutes. It runs four ngspice decks,
two at a time, in ``build/study/``. With the fixed seeds it gives the same
figures on every run.

Method
~~~~~~

Every device is 0.42 um wide. The nfet is run from 0.15 um and the pfet from
0.35 um, both up to 0.6 um in steps of 0.025 um, which gives 19 and 11
lengths. The kit has a model bin for every one of them, so no length was
left out. The runs use the kit's model library
``libs.tech/combined/sky130.lib.spice`` at tt and 27 C, gmin of 1e-18 S and
one thread. Source and body are grounded, and the junction areas and
perimeters are left at zero, so the drain current holds no junction leakage.
For the pfet every voltage and current is taken as a magnitude.

The nominal deck sweeps the gate of every length from -0.4 to 0.9 V in 1 mV
steps, with the drain at 0.1 V and at 0.6 V. The sweep starts below 0 V
because the pfet at 0.35 um already leaks about 1 nA at Vgs = 0, so its
subthreshold region lies at reverse gate bias. The figures are found as
follows (``sustainbitcells/analysis/subthreshold.py``).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Figure
     - Method
   * - S
     - inverse slope of a straight-line fit of log10 Id against Vgs at
       Vds = 0.1 V, over the points between 10 pA and 1 nA times W/L, two
       to four decades below the threshold current
   * - eta
     - shift of log10 Id between Vds = 0.1 V and 0.6 V, with the drain
       factor of Eq. (1) removed, times S over the 0.5 V step. It is taken
       at the gate voltage at which the 0.1 V curve carries 100 pA times W/L,
       the middle of the fitting window
   * - I0
     - current at Vgs = 0 and Vds = 0.1 V, divided by the DIBL factor
       10^(0.1 V eta/S) and the drain factor with Uth = 25.87 mV
   * - Ion, Ioff
     - current at Vds = 0.6 V with Vgs = 0.6 V and with Vgs = 0
   * - Vt
     - gate voltage at which Id = 100 nA times W/L, at Vds = 0.6 V

The mismatch deck of each device uses the kit's ``tt_mm`` section, with seed
1 for the nfet and seed 2 for the pfet. It holds 200 instances of every
length, each behind its own 0 V source that measures its drain current, with
common gate and drain. Every instance draws its own threshold offset. The
gate is swept once from 0 to 0.9 V in 2 mV steps at Vds = 0.6 V, which gives
Vt, Ion and Ioff of every sample. The sweep runs past 0.6 V because the
slowest samples of the 0.15 um nfet reach the threshold current above VDD.
The spread is the sample standard deviation, so with 200 samples each sigma
has a relative standard error of about 5 %.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - I0 (pA)
     - S (mV/dec)
     - eta (mV/V)
     - Ion (uA)
     - Ioff (pA)
     - sigma Vt (mV)
     - sigma log10 Ion
     - sigma log10 Ioff
   * - nfet
     - 0.15
     - 0.138
     - 94.1
     - 54.9
     - 0.487
     - 0.302
     - 21.9
     - 0.199
     - 0.227
   * - nfet
     - 0.25
     - 0.123
     - 82.3
     - 28.2
     - 1.155
     - 0.194
     - 15.5
     - 0.117
     - 0.182
   * - nfet
     - 0.35
     - 0.159
     - 79.2
     - 19.7
     - 1.405
     - 0.221
     - 14.0
     - 0.093
     - 0.171
   * - nfet
     - 0.45
     - 0.167
     - 77.6
     - 16.9
     - 1.389
     - 0.224
     - 12.6
     - 0.078
     - 0.157
   * - nfet
     - 0.60
     - 0.162
     - 76.3
     - 15.3
     - 1.250
     - 0.211
     - 10.5
     - 0.060
     - 0.133
   * - pfet
     - 0.35
     - 357
     - 90.9
     - 89.9
     - 2.985
     - 1398
     - 24.8
     - 0.045
     - 0.270
   * - pfet
     - 0.45
     - 36.5
     - 90.3
     - 65.6
     - 1.572
     - 99.7
     - 22.0
     - 0.057
     - 0.263
   * - pfet
     - 0.60
     - 8.04
     - 89.9
     - 46.2
     - 0.860
     - 16.4
     - 19.4
     - 0.062
     - 0.235

The table ``sizing/device_study.csv`` holds every length, with I0 in nA.

.. image:: study/device_i0_s_dibl.png

.. image:: study/device_mismatch.png

Eq. (1) holds well for both devices. The straight-line fit leaves at most
0.009 decades for the nfet and 0.031 decades for the pfet inside the window.
The line extended to Vgs = 0 gives an I0 within 4.1 % (nfet) and 3.6 %
(pfet) of the value taken from the current there. S at Vds = 0.6 V is within
0.2 mV/dec of S at 0.1 V for the nfet, and 1.5 to 3 mV/dec below it for the
pfet.

The threshold spread follows the Pelgrom line sigma(Vt) = A_Vt / sqrt(W L).
Note that the paper's Eq. (2) is written with sqrt(W) L_eff, while the kit's
mismatch model scales its threshold offset with 1/sqrt(W L), and that form
was fitted here.

.. list-table::
   :header-rows: 1

   * - Device
     - A_Vt fitted (mV um)
     - largest gap of a point to the line
     - kit's sw_mm_vth0 (mV um)
     - kit's constant through the delvto transfer (mV um)
   * - nfet_01v8_lvt
     - 5.40
     - 8.9 %
     - 5.456
     - 5.42
   * - pfet_01v8_lvt
     - 9.68
     - 4.2 %
     - 10.89
     - 9.77

The kit applies its mismatch as a delvto offset, which does not move the
constant-current threshold one for one. The nominal deck therefore steps
delvto of every Vds = 0.6 V device from 0 to 20 mV and measures the shift of
Vt. For the nfet Vt moves by 0.968 of the step at 0.15 um and by 1.000 at
0.6 um, and for the pfet by 0.891 to 0.905. The kit's constant times that
transfer agrees with the fitted A_Vt within 1 % for both devices. The gaps
of single points to the line stay within about twice the 5 % sampling error.

What the figures mean for the bitcell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nfet_01v8_lvt shows reverse short-channel behaviour in its threshold
and on current, and in I0 above 0.175 um. Its Vt at 100 nA times W/L falls
from 0.574 V at 0.15 um to 0.442 V at 0.6 um (printed by the same run), and
Ion at 0.6 V rises 2.4 times from 0.15 to 0.25 um and 2.9 times up to
0.375 um, then falls slowly. I0 does not follow this at the shortest
lengths. It falls from 0.138 pA at 0.15 um to 0.078 pA at 0.175 um, because
the fall of S from 94.1 to 87.8 mV/dec puts Vgs = 0 more decades below the
threshold current than the 19 mV fall of Vt gains back. It then rises to
0.167 pA at 0.475 um. At 0.25 um I0 is 11 % below its value at 0.15 um, and
at 0.35 um it is 15 % above. Every longer nfet therefore carries more current
than the 0.15 um one at Vgs = 0.6 V, while at Vgs = 0 it carries more only
from 0.3 um up.

This matters most for the cell-ratio scheme. The paper lengthens the access
devices so that Vt roll-off weakens them against the pull-down. With the
access devices at 0.35 um and the pull-down at 0.15 um, the access device
here carries 2.9 times the pull-down's Ion at 0.6 V, so the longer access
device is stronger, not weaker. Footnote 2 of the paper describes this case,
in which the longer access device helps writes instead of reads. For the
uniform scheme at 0.25 um, the pull-down and access devices both gain 2.4
times in Ion, and their Ioff at 0.6 V falls by 36 %.

S and DIBL fall with length as in the paper. The nfet's S falls from 94.1
to 76.3 mV/dec, most of it below 0.3 um, and its eta falls from 54.9 to
15.3 mV/V, halving by 0.25 um. Note that eta of the 0.15 um nfet is a third
of the paper's 160 mV/V, so the systematic threshold gap between access and
pull-down devices that DIBL causes (the paper's Section III) is smaller in
SKY130. The pfet's S stays near 90 mV/dec at every length, while its eta
falls from 89.9 to 46.2 mV/V.

The pfet_01v8_lvt follows normal roll-off. Its Vt rises from 0.235 V at
0.35 um to 0.383 V at 0.6 um, and I0 falls 44 times. At the least lengths the
pull-up leaks 1.4 nA at Vgs = 0, 4600 times the pull-down's Ioff, and it
drives 6.1 times the Ion of a 0.15 um access device at 0.6 V, which works
against writes, where the access device must overpower the pull-up. A
pull-up at 0.45 um leaks 14 times less than one at 0.35 um, so the pull-up
length sets most of the cell's static power.

The spread falls with length. For the nfet, sigma of log10 Ioff falls from
0.227 to 0.133 decades and follows sigma(Vt)/S, and sigma of log10 Ion falls
from 0.199 to 0.060 decades. At 4 sigma, the weak 0.15 um nfet carries 0.16
of the median Ion and the leaky one 8.1 times the median Ioff. At 0.25 um
these are 0.34 and 5.3 times. The pfet's Ion spread grows slightly with
length, from 0.045 to 0.062 decades, because its gate overdrive at 0.6 V
shrinks as Vt rises, while its Ioff spread falls from 0.270 to 0.235
decades.

What was not done
~~~~~~~~~~~~~~~~~

Only the tt corner at 27 C was run. The paper's second source of
variability, a gate-length spread shared by the devices of a cell, was not
modelled, and neither was the kit's global process variation (section
``mc``). Only the local mismatch of ``tt_mm`` was used, with one seed for
each device. The paper's Ion/Ioff ratio between adjacent devices (the right
side of its Fig. 2) was not computed. Widths other than 0.42 um and lengths
over 0.6 um were not run. Table I follows the sizing sweep below. The least
supply of the paper's Fig. 5 and the DIBL sensitivity of the margins of
"Device Engineering to Improve SRAM Static Noise Margin" (Section 3) are not
part of the study yet.

Sizing sweep
------------

The sizing sweep chooses the lengths of both upsizing schemes of the
paper's Section III from simulations of the whole cell under mismatch.
``sizing/sweep.py`` (``make sweep``) draws nothing. For each point it asks
the layout generator for the cell's area, writes the xschem schematic at
that size, and runs bench ``cell`` on its netlist at tt, ss and ff and at
sf and fs at -40 and 125 C, 40 samples each (seeds 1 to 40). The N-curve
SNM check is left out of these runs, because it checks the method and not
the cell. Every figure of this section comes from the sweep of 2026-12-25,
whose table is ``sizing/sweep.csv`` and whose picks, with the seed-set
scatter behind their margins, are ``sizing/sweep_picks.json``.

.. image:: study/sizing_sweep.png

The uniform scheme was run at dL = 0, 0.02, 0.04, 0.06, 0.08, 0.10, 0.15 and
0.20 um, and on the 5 nm grid from 0.045 to 0.075 um. The cell-ratio scheme
was run at dLa = 0, 0.05, 0.10, 0.15, 0.20 and 0.30 um, and on the 5 nm
grid from 0.055 to 0.095 um. Three more points try the base widths and the
pull-up length where the skewed corners fail: a pull-down 0.50 um wide at
dL = 0.05 um, and a pull-up 0.05 um longer than the uniform scheme gives at
dL = 0.04 and 0.05 um.

The pick of each scheme is the point of least area that meets every row of
the specification at tt, ss and ff, keeps the area ratio at or under 1.10,
and keeps the 4 sigma write need under 74.8 mV, the boost that a MIM kick
capacitor sized for 100 mV at high capacitance still gives at low
capacitance. Each of these goals must clear its limit by 12 mV or by two
standard deviations of its own scatter over five seed sets of 40 samples
(seeds 1 to 200), whichever is larger. The uniform pick must then do the
same on its extracted layout, which the sweep draws and extracts with
``signoff extract`` in a copy of the project.

.. list-table:: Uniform scheme on the schematic, mean - 4 sigma (+ 4 sigma for the boost) over seeds 1 to 40
   :header-rows: 1

   * - dL (um)
     - Area ratio
     - Read SNM tt / ss / ff (mV)
     - Hold SNM tt / ss / ff (mV)
     - Write boost tt / ss / ff (mV)
   * - 0
     - 1.000
     - 67 / 110 / 35
     - 66 / 106 / 35
     - 72 / 117 / -4
   * - 0.04
     - 1.044
     - 98 / 121 / 58
     - 97 / 143 / 59
     - 45 / 63 / -14
   * - 0.045
     - 1.049
     - 102 / 120 / 62
     - 101 / 148 / 63
     - 41 / 57 / -16
   * - 0.07
     - 1.081
     - 118 / 114 / 77
     - 121 / 170 / 80
     - 24 / 30 / -25
   * - 0.08
     - 1.094
     - 122 / 112 / 81
     - 128 / 178 / 87
     - 18 / 21 / -28
   * - 0.10
     - 1.120
     - 125 / 109 / 89
     - 141 / 193 / 97
     - 7 / 6 / -33

The minimum-length cell misses the hold row at ff (35 mV against 50 mV) and
needs 117 mV of boost at ss, so it misses the boost window as the design
review predicted. The uniform scheme raises both hold SNM and read SNM at
every specification corner, and it lowers the write need, because the
longer pull-up is much weaker (its I0 falls 44 times from 0.35 to 0.6 um in
the device study) while the longer access device gets stronger. On the
schematic, dL = 0.045 um was the least upsize that met every goal with its
margin. Its worst goal was the hold SNM at ff, 62.7 mV against 50 mV plus
12.4 mV, and the largest seed-set scatter was that of the write need at ss
(two standard deviations of 13.6 mV).

The extracted layout did not confirm it. On seeds 1 to 40 the extracted
cell at dL = 0.045 um needed 89.9 mV of boost at ss and 67.8 mV at tt,
against 57.3 and 41.0 mV on the schematic. Every size that was extracted
showed a gap of this order at ss (25 to 33 mV) and at tt (19 to 29 mV),
while the SNM goals moved by only a few mV. Over all 200 samples at
dL = 0.07 um the gap is smaller, 15 mV at ss: the wiring capacitance raises
the mean transient need at ss by 8 mV while the DC need stays where it was
(-26.0 against -25.7 mV), the spread of the need is 14 % wider (15.7
against 13.8 mV, at every corner), and the rest is the draw of seeds 1 to
40, which falls on the devices in Magic's order on the extracted netlist
and in the schematic's order on the other. The sweep therefore screened
each candidate on its extracted layout and moved up to dL = 0.07 um, whose
extracted need at ss is 62.7 mV against 74.8 mV less its 12 mV margin
(62.8 mV). sizing/sizing.toml holds this pick and its reason.

.. list-table:: Extracted layout, seeds 1 to 40 (the confirmation of each candidate)
   :header-rows: 1

   * - dL (um)
     - Write boost tt / ss / ff (mV)
     - Read SNM tt / ss / ff (mV)
     - Hold SNM tt / ss / ff (mV)
     - Result
   * - 0.045
     - 68 / 90 / 11
     - 112 / 118 / 70
     - 112 / 161 / 71
     - misses the boost window at tt and ss
   * - 0.05
     - 66 / 84 / 13
     - 115 / 121 / 74
     - 116 / 163 / 77
     - misses the boost window at tt and ss
   * - 0.055
     - 54 / 74 / 1
     - 114 / 121 / 72
     - 109 / 155 / 73
     - misses the boost window at ss
   * - 0.06
     - 49 / 65 / -3
     - 119 / 119 / 78
     - 116 / 163 / 79
     - misses the boost window at ss
   * - 0.065
     - 49 / 66 / 1
     - 124 / 119 / 84
     - 131 / 180 / 88
     - misses the boost window at ss
   * - 0.07
     - 47 / 63 / -3
     - 117 / 108 / 75
     - 121 / 172 / 78
     - meets every goal with its margin over five seed sets

The two variants with a longer pull-up (area ratios 1.065 and 1.076) were
screened between 0.055 and 0.07 um and missed the window at ss as well
(79 and 70 mV).

The cell-ratio scheme leaves the hold SNM where it was, 35 mV at ff for
every access length, so no point of it meets the hold row, as the
architecture expected. Its write need falls quickly with dLa, because the
longer access device is the stronger one in this process, and its read SNM
at ss falls from 110 to 89 mV between dLa = 0 and 0.30 um. The rival cell
bitcell_ratio therefore keeps the least dLa that meets every other row with
its margin, 0.055 um (area ratio 1.002). It was not confirmed on its
extracted layout.

The skewed corners are met at sf and missed at fs within the area row. At
fs and -40 C the pull-up is the strong device: both inverters switch only
above about 0.45 V, so the read and hold SNM are equal and small, and the
access device cannot overpower the pull-up in the write window. At fs and
125 C the hold SNM mean minus 4 sigma is negative for every size within the
area row. The best figures within the area row (dL = 0.08 um on the
schematic) are a hold SNM of 23 mV at fs and -40 C, 130 mV of write need
there, and -9 mV of hold SNM at fs and 125 C. The uniform scheme meets the
hold row at fs and 125 C only at dL = 0.20 um (area ratio 1.28). A longer
pull-up helps every skewed figure (at dL = 0.05 um with the pull-up at
0.45 um the hold SNM at fs and -40 C rises from -2 to 14 mV), and a wider
pull-down helps less, but neither reaches the rows within the area row.
These rows stand in ``signoff/pending`` with their figures.

Most runs of the sweep were made before the bench's forcing resistor was
raised from 1 mOhm to 10 Ohm and before the bench accepted N-curves with
five zeros. The 19 runs that had stopped on such N-curves were run again
with the final bench. A sample run both ways gave figures that agreed
within 0.001 mV.

Table I in SKY130
-----------------

The paper's Table I compares the cells at their target supply. Here the
three cells of the library are compared at 0.6 V at the three corners of the
specification. ``sizing/table1.py`` (part of ``make study``) runs bench
``cell`` through ``signoff sim`` on each extracted cell with seeds 1 to 40,
so the row of bitcell is the same draw as the sign-off. The area overhead is
the drawn area over bitcell_minl's. The cells per bitline are the worst-case
read current over ten times the leakage of one cell, both at 4 sigma, as in
the paper's Section IV.

.. include:: study/table1.rst

The figures are from the run of 2026-12-25 named in the table's first line.
The uniform upsize (bitcell, dL = 0.07 um) costs 8.1 % of area and gives the
largest worst-case read current at every corner (122 nA at tt against 42 nA
for bitcell_minl and 48 nA for bitcell_ratio), the least write boost at tt
and ss (47 and 63 mV), the most cells per bitline, and 7.5 times less static
power than the minimum-length cell at tt (125 against 944 pW). This follows
the paper's Section IV, where the uniform scheme also leads in read current
and static power, though the paper's factor for static power is 20. The
cause differs in part: in SKY130 most of the static power is the pull-up's
leakage (1.4 nA at 0.35 um in the device study), and the uniform scheme
lengthens the pull-up, whose I0 falls 10 times from 0.35 to 0.45 um.

bitcell_minl misses the hold row at ff (44 mV against 50 mV) and needs 98
and 158 mV of boost at tt and ss. bitcell_ratio (dLa = 0.055 um) costs only
0.2 % of area and needs less boost than bitcell_minl, because its longer
access device is the stronger one, but it keeps the minimum-length cell's
hold SNM at ff (41 mV) and needs 87 mV at ss, beyond the boost window. The
cell-ratio scheme of the paper relies on a longer access device being
weaker, which the nfet_01v8_lvt does not give (footnote 2 of the paper).
