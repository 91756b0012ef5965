Gull-radix datasheet
====================

Gull-radix is a 10-bit, 1 MS/s cyclic analog-to-digital converter for IHP SG13G2, built for a sensor interface that
wakes, calibrates, converts a burst and sleeps. Two flip-around MDACs, A and B, pass the residue back and forth on a
14 MHz bit clock. Each stage amplifies by its effective radix, about 1.86, and subtracts or adds its DAC step, so a
sample yields 13 decisions whose redundancy absorbs comparator offsets of up to about 31 mV. The calibration logic
measures both effective radices at every wake-up and decodes the decisions with them, so finite OTA gain and
capacitor mismatch need no trim.

The IP consists of the analog macro (bias, clock generator, comparator, two MDACs) and the calibration logic, a
synthesised block that sequences wake-up, captures, the fixed-point solve and the encoder.

.. image:: mdac_core_layout.png
   :width: 45%

.. image:: logic_layout.png
   :width: 45%

Operation
---------

Conversion
   MDAC A samples the input in bit cycle 0 of each 14-cycle frame and cycles 0 to 12 end with the 13 decisions.
   The phases turn over on the rising edge of the bit clock. The comparator pair strobed at the end of phase 1 sits
   on the bottom plates of A's sampling capacitors, the pair strobed at the end of phase 2 on B's. Each decision
   sets the DAC of the MDAC that amplifies next, and the DAC's own state is returned as ``dec``. The logic reads
   ``dec`` and ``ph`` on the falling edge, launches its controls on the falling edge, and outputs a 10-bit code
   once a frame.

Decoding
   With weights ``w_0 = 1`` and ``w_n`` the product of the reciprocal radices of the stages that decisions 1 to n
   passed, the input over the reference is ``v = (1 - 1/beta_A) * sum(d_n * w_n)`` for ``d_n = +1`` or ``-1``, and
   the code is ``floor(512 + 524.8 v)``, saturated at 0 and 1023. Full scale is 0.8 V peak-to-peak differential;
   the reference of 0.41 V leaves 2.5 % of over-range, so an OTA output offset of up to 8 mV does not saturate the
   loop inside full scale.

Wake-up and calibration
   Power-down ties every capacitor plate and bias line to a rail. After release the logic waits 28 bit cycles
   (2 us at 14 MHz, 56 cycles at 28 MHz), shorts the input to VCM and runs four kinds of 20-cycle capture: the
   first decision forced low and high (stage A), and the second forced low and high with stage A at mid-scale
   (stage B). Each kind is captured four times by default (``repeats`` 1 to 4). Each capture starts in phase 1.
   The differences of the decisions are summed per index, and the two equations ``sum(S_j[n] w_n) = 0`` are
   solved by four chord-Newton iterations on the reciprocal radices with Q1.23 weights.

Power-down
   ``en`` low returns the logic to power-down within one cycle, from any state, including the middle of a frame
   and of the solve. The next wake-up calibrates again.

.. figure:: timing.png
   :width: 100%

   Wake-up, calibration and the first conversions at 14 MHz, with the lengths measured by the logic bench.

Pins
----

Analog macro (``circuits/gull_radix.sp``, subcircuit ``gull_radix``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``extp``, ``extn``
     - input
     - differential input, 0.8 V peak-to-peak around VCM
   * - ``vrefp``, ``vrefn``
     - input
     - references, VDD/2 + 0.205 V and VDD/2 - 0.205 V
   * - ``vcm``
     - input
     - common mode, VDD/2
   * - ``clk``
     - input
     - bit clock, 14 MHz (28 MHz at 2 MS/s)
   * - ``pd``
     - input
     - power-down, active high
   * - ``sel_ext``, ``zero``
     - input
     - input select for MDAC A, input shorted to VCM
   * - ``force_en``, ``force_val``, ``mid``
     - input
     - forced decision and mid-scale DAC for the next strobe
   * - ``dec``
     - output
     - the value the amplifying MDAC's DAC used
   * - ``ph``
     - output
     - high in phase 1, when A samples
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Calibration logic (``rtl/gull_radix_logic.sv``, module ``gull_radix_logic``), every register on the falling edge:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``, ``rst_n``
     - input
     - bit clock, asynchronous reset
   * - ``en``
     - input
     - wake-up request; low puts the converter in power-down
   * - ``rate2x``
     - input
     - 2 MS/s mode, 56-cycle wake-up wait
   * - ``cal_en``
     - input
     - calibrate at wake-up; low converts with the radices held
   * - ``repeats[2:0]``
     - input
     - captures of each kind, 1 to 4 (0 or above 4: 4)
   * - ``dec``, ``ph``
     - input
     - from the analog macro
   * - ``pd``, ``sel_ext``, ``zero``, ``force_en``, ``force_val``, ``mid``
     - output
     - to the analog macro
   * - ``code[9:0]``, ``code_valid``
     - output
     - output code, valid for one cycle a frame
   * - ``raw[12:0]``, ``raw_valid``
     - output
     - the 13 decisions of the frame, decision 0 in bit 0
   * - ``capture[19:0]``, ``capture_kind[1:0]``, ``capture_valid``
     - output
     - each capture's decisions, for test
   * - ``calibrating``, ``solved``, ``ready``
     - output
     - calibration in progress, solve done, codes follow
   * - ``recip_a[23:0]``, ``recip_b[23:0]``
     - output
     - estimated 1/beta_A and 1/beta_B, unsigned Q1.23

Electrical characteristics
--------------------------

The table below is generated from the closing sign-off run named in its first line (``doc/characteristics.py``).
Min and max span the four corners, tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C) and
ff_hot (ff, 1.32 V, 125 C), or the eight mismatch samples at tt where the row says so; typ is tt. Figures from the
model use parameters that the model bench measures at that corner or sample on transistors, with both MDAC cores as
the extracted layout. Noise in the model is an estimate from .noise of sampling and amplifying, drawn from seeded
pseudo-random numbers, because transient simulation carries no noise.

.. include:: characteristics.rst
