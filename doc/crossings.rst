Crossings of the ranges
=======================

Each block's shortest bench was run once, outside CI, at the four crossings of the specification's ranges that the
corners of the rows leave out (``make crossings``, configuration ``crossings/gull_radix.toml``). Every block is the
transistor schematic, with the circuits of the commit that carries this table.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs

Results
-------

Every block works at every crossing, and no figure misses the budget that the block is held to at the four corners
of the rows. The late-decision bench, whose rows are judged at ff_hot, was run at ss_bcs.

.. list-table::
   :header-rows: 1

   * - Block and figure
     - Budget
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - clockgen, non-overlap gap (ns)
     - 1 to 3
     - 1.60
     - 1.31
     - 2.07
     - 1.29
   * - clockgen, early lead of p1e (ns)
     - 0.3 to 1
     - 0.58
     - 0.46
     - 0.76
     - 0.45
   * - clockgen, power-down current, clock running (uA)
     -
     - 0.09
     - 0.64
     - 0.07
     - 0.78
   * - comparator, decision at 1 mV (ns)
     - 3
     - 1.39
     - 1.71
     - 2.25
     - 1.32
   * - comparator, decision errors in the sequence
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator, power-down current (uA)
     -
     - 0.003
     - 0.16
     - 0.003
     - 0.19
   * - mdac_switches, sampling switch at 0.745 V (ohm)
     - 200
     - 73
     - 119
     - 183
     - 74
   * - mdac_switches, dac switch on after the phase edge (ns)
     - 1
     - 0.51
     - 0.58
     - 0.77
     - 0.45
   * - mdac_switches, old sample left at the input (uV)
     -
     - 3.6
     - 1.3
     - 3.4
     - 0.3
   * - mdac_switches, largest release Vds (V)
     - 1.6
     - 1.41
     - 1.12
     - 1.23
     - 1.43
   * - mdac_switches, largest forward bias of a well (V)
     -
     - 0.50
     - 0.45
     - 0.42
     - 0.49
   * - mdac_switches, power-down leakage (nA)
     -
     - 4
     - 90
     - 27
     - 106
   * - ota, phase margin, differential and common mode (deg)
     - 60, 45
     - 77.6, 77.2
     - 74.4, 79.3
     - 74.8, 77.6
     - 76.0, 77.1
   * - ota, open-loop gain at the swing ends (dB)
     -
     - 73.1
     - 56.2
     - 68.9
     - 66.2
   * - ota, settling to 0.1 mV and to 10 uV (ns)
     - 60
     - 43.9, 51.5
     - 29.2, 57.5
     - 31.3, 49.2
     - 28.9, 44.1
   * - ota, output common mode less vcm (mV)
     -
     - 5.5
     - -13.2
     - 3.5
     - -7.5
   * - ota, amplify noise, input referred, estimate from .noise (uV)
     - 60
     - 87
     - 139
     - 102
     - 123
   * - bias, settling after release, bias and common mode (us)
     - 2
     - 1.50
     - 0.93
     - 0.79
     - 0.86
   * - bias and both otas, power-down current (uA)
     -
     - 0.04
     - 2.24
     - 0.10
     - 2.26
   * - late decision, double enables and dec mismatches
     - 0, 0
     -
     -
     - 0, 0
     -
   * - late decision, decisions that resolved after the phase edge
     - at least 1
     -
     -
     - 6
     -

Notes on the crossings
----------------------

The switch block's bench sets the non-overlap gap from the supply, 1 ns at 1.32 V and 3 ns at 1.08 V, not from the
clock generator, which gives 1.29 to 2.07 ns at the crossings. At ff_wcs the charge left after the gap reset is
0.96 % in that 1 ns gap, but with the top plates at vcmi only 0.3 uV of the old sample reaches the next input.

The OTA's gain at the swing ends is lowest at ff_hot_low, 56.2 dB against 60.6 dB at ss_hot, because the output
stack has the least headroom there. The radix absorbs a constant gain error, and the curvature it leaves is what the
model must carry in its measured transfer per decision.

The bias is slowest at ss_cold_high, 1.50 us, because its start-up overshoots most at the high supply (the reference
current peaks at 24.7 uA). It stays within the 2 us of the wake-up row.

The amplify noise misses the 60 uV budget at every crossing, as at every corner of the rows. It is listed in the
pending list (ota_noise).
