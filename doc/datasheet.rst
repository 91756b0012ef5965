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
   (2 us at 14 MHz, 56 cycles at 28 MHz) with stage A sampling the input in every cycle but the last, so that the
   loop cannot latch at the rails while the bias settles. It then shorts the input to VCM and runs four kinds of
   20-cycle capture: the
   first decision forced low and high (stage A), and the second forced low and high with stage A at mid-scale
   (stage B). Each kind is captured four times by default (``repeats`` 1 to 4). Each capture starts in phase 1.
   The differences of the decisions are summed per index, and the two equations ``sum(S_j[n] w_n) = 0`` are
   solved by four chord-Newton iterations on the reciprocal radices with Q1.23 weights.

Power-down
   ``en`` passes a two-register synchroniser on the falling edge, so pd follows it at the third falling edge of
   the bit clock. Low returns the logic to power-down from any state, including the middle of a frame and of the
   solve, and the next wake-up calibrates again. ``rst_n`` may be released only while ``en`` is low. ``rate2x``,
   ``cal_en`` and ``repeats`` must be set before ``en`` rises and held until pd is asserted.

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
     - wake-up request, synchronised by two registers (pd follows at the third falling edge)
   * - ``rate2x``
     - input
     - 2 MS/s mode, 56-cycle wake-up wait
   * - ``cal_en``
     - input
     - calibrate at wake-up; low converts with the radices held
   * - ``repeats[2:0]``
     - input
     - captures of each kind, 1 to 4 (0 or above 4: 4). The characteristics hold at 4, the default; fewer
       repeats shorten the calibration but widen the radix spread, so that DNL can exceed 0.5 LSB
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
ff_hot (ff, 1.32 V, 125 C), or the eight mismatch samples at tt where the row says so; typ is tt. The
characteristics, and the specification's ENOB, DNL and INL rows, hold at 4 repeats (``repeats``, the default); fewer
repeats shorten the calibration but widen the radix spread, so that DNL can exceed 0.5 LSB. Figures from the
model use parameters that the model bench measures at that corner or sample on transistors, with both MDAC cores as
the extracted layout. Noise in the model is an estimate from .noise of sampling and amplifying, drawn from seeded
pseudo-random numbers, because transient simulation carries no noise.

.. include:: characteristics.rst

Calibration
-----------

The comparator's raw offset, before calibration, is what each pair's threshold search in the model bench finds:
about 0.02 mV at tt, ss_cold and ss_hot and 0.16 mV at ff_hot without mismatch (the resolution of the search), and
0.7 to 5.6 mV over the eight mismatch samples at tt. The redundancy window of +-(2 - beta)/beta Vref, 31 mV at the
design radix, absorbs it, and the radices are measured on the same decisions, so the offset needs no trim.

The estimated thermal noise (.noise of sampling and amplifying, 46 to 66 uV and 79 to 115 uV rms per step referred
to the stage input over the corners) spreads the radix estimate by 0.048 to 0.070 % over the corners and 0.054 to
0.058 % over the mismatch samples (one sigma over 32 seeded calibrations of four repeats each), which the model's
DNL carries. On the transistors, with no noise, the logic's fixed-point estimate differs from the radix of each
stage's fitted transfer by 0.0007 to 0.0027 % over the corners, and from its own estimate on the noiseless model of
the same run's stage fits by 0.0012 % at tt.

The routed logic drives its controls 0.39 to 1.20 ns after the falling clock edge (slow and fast libraries, flow
bench of the closing run). The loop benches in CI drive them 1 ps after the edge. The loop bench was run once at each corner with 0.6 ns on every control, outside CI
(``make delay-range DELAY_RANGE=0.6n``) with the logic before its wake-up wait selected the input, which leaves the
captures unchanged, and met the radix and agreement rows: radix errors 0.0001 to 0.0022 %, agreement 0.0009 to
0.0019 %. The late end was covered by a run at 1.88 ns on each corner with the logic before its encoder and
synchroniser changed, which drives the controls the same way: radix errors 0.0004 to 0.0027 %, peak residue of the
captures 352 mV against 410.

.. figure:: radix_temperature.png
   :width: 70%

   Effective radices of the stage fits and the logic's estimates over temperature (loop bench, closing run).

Power
-----

At 1 MS/s, tt, 1.2 V and 27 C the converter draws 0.787 mW (closing run, power bench). The analog macro takes
0.661 mW from its supply, references and vcm (transistors with the extracted cores, converting a -1 dBFS sine at
490 kHz). The calibration logic takes 0.127 mW. Its figure is OpenSTA's report_power with the kit's typical
Liberty (1.2 V, 25 C) and the routed parasitics, on the switching activity of a gate-level simulation of the
routed netlist with its typical delays, around the real-number model, over 100 conversions. Twelve clock gates
hold each register group still outside the cycles in which it loads, and the 13 code weights are held in a table
after the solve, so the multiplier is idle while converting. During the captures and the solve, the 36 us after
each wake-up, the logic draws 0.728 mW.

The power-down current (3.41 uA at ff_hot, 1.32 V, 125 C) covers the analog loop and the clock generator. The
logic in power-down, with the bit clock running, draws 18.8 uW more at tt.

Curves
------

.. figure:: spectrum.png
   :width: 70%

   Output spectrum of the model at tt, 4096 points, -1 dBFS near 490 kHz.

.. figure:: linearity.png
   :width: 70%

   DNL and INL of the model at tt from a slow ramp with 64 samples per code.

.. figure:: wakeup.png
   :width: 70%

   Wake-up from a discharged power-down at ss_cold: bias lines (top) and the output common mode of both MDACs.

Area
----

The drawn MDAC core measures 30,684 um2, and the loop holds two. The calibration logic takes 207,190 um2 of
standard cells (18,629 cells) after the kit's OpenROAD flow (closing run), most of it the solve with its shared
multiplier and the table of 13 code weights. The other analog blocks are not drawn yet.

Limitations
-----------

Figures not met, and parts not finished, stand in ``signoff/pending`` with their reasons. At the closing run they
are:

- Amplify noise is 93 to 136 uV rms (stability bench on the schematic OTA and capacitor array, estimate from
  .noise) against the plan's 60 uV; the model's ENOB and DNL include it.
- The OTA's output offset reaches 8.9 mV at 3 sigma on the schematic (10.8 mV on the drawn core's devices) against
  8 mV of over-range.
- Amplify settling to 0.1 mV on the extracted core reaches 58.5 to 60.8 ns at the slow corners against the 60 ns
  window, and 61.6 ns at ss_hot with the cascode fingers simulated apart; the radix absorbs linear incomplete
  settling.
- The stretch rows at 2 MS/s and ENOB of 9.5 bit are missed at some corners (6.86 bit at 2 MS/s at ss_cold, where
  amplify does not settle in half a 28 MHz cycle).
- The model bench takes 0.53 core-hours against its 0.5. The whole sign-off run (1.74 core-hours of simulation) and
  the logic's flow (about 11 minutes) keep their budgets on this run's machine, but not on the earlier machine of
  the run of 75f20db (3.82 core-hours, 2,721 s of flow), so both stay listed.
