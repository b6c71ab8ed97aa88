Crossings
=========

The locked corners pair the slow process with cold and the low supply, and the fast process with hot and the
high supply. The specification's ranges also allow the other pairings, so we run each block's shortest bench
once at six crossings before the corners count as closed. The crossings are held in ``benches/crossings.toml``,
outside ``signoff/`` so that CI does not run them. That configuration includes the project's bench and cell
lists but not the locked limits, whose corners would add up with these.

Two of the crossings aim at single circuits. slow_cold_high_supply_low_logic pairs the highest VDDA with the
lowest VDDL at slow and cold, which is the level shifters' hardest flip and the buffer's highest VCE in the
first bias scheme. fast_devices_slow_passives_low_supply puts the buffer's tail lowest, because VB_RF hangs a
PTAT drop across a slow rppd below the low supply while the fast HBT's VBE is small.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - Resistors and capacitors
     - Temperature
     - VDDA
     - VDDL
   * - slow_cold_high_supply
     - ss
     - wcs
     - wcs
     - -20 C
     - 2.625 V
     - 1.26 V
   * - fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - 85 C
     - 2.375 V
     - 1.14 V
   * - slow_devices_fast_passives
     - ss
     - wcs
     - bcs
     - -20 C
     - 2.375 V
     - 1.14 V
   * - fast_devices_slow_passives
     - ff
     - bcs
     - wcs
     - 85 C
     - 2.625 V
     - 1.26 V
   * - slow_cold_high_supply_low_logic
     - ss
     - wcs
     - wcs
     - -20 C
     - 2.625 V
     - 1.14 V
   * - fast_devices_slow_passives_low_supply
     - ff
     - bcs
     - wcs
     - 85 C
     - 2.375 V
     - 1.14 V

How it was run
--------------

``make crossings`` runs::

    signoff sim benches/crossings.toml rf_chain vector_dac level_shift_switch bias_dc bias_pd bias_wake powerdown states
        --corner CROSSINGS --samples 0 -j 2 --out build/crossings
    signoff sim benches/crossings.toml wakeup --corner CROSSINGS --at state=0 -j 2 --out build/crossings_wakeup

with the six crossings above in place of CROSSINGS. The figures below come from these two commands, two
simulations at a time, on the tree with the buffer, filter, vector cells and output stage drawn, each simulated from its extracted layout
(C only) with estimated loads on the routes between them, and the DAC arrays, level shifters and bias block from
their schematics with estimated wire loads. The benches cover the buffer, filter, vector cells and output stage
(``rf_chain``), the DAC with its vector cell (``vector_dac``), the level shifter (``level_shift_switch``), the
bias block (``bias_dc``, ``bias_pd``, ``bias_wake``) and the macro's own shortest rows (``states`` without
mismatch, ``powerdown``), and the wake-up bench at state 0 adds the npn13G2 stress after PD falls. Mismatch, the switching, noise and
compression benches were not run at the crossings.

Results
-------

The limit column gives the specification's row or the project's own row where one exists, and otherwise the
budget or the model limit that the figure is held to in the architecture.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
     - slow_cold_high_supply_low_logic
     - fast_devices_slow_passives_low_supply
   * - RMS phase error, 64 states (deg)
     - 2.5
     - 0.50
     - 0.64
     - 0.56
     - 0.47
     - 0.50
     - 0.48
   * - RMS amplitude error, 64 states (dB)
     - 0.5
     - 0.074
     - 0.088
     - 0.082
     - 0.071
     - 0.074
     - 0.072
   * - Mean gain at 2.45 GHz (dB)
     - 6 min
     - 12.0
     - 11.9
     - 10.0
     - 13.8
     - 12.0
     - 13.3
   * - Active power, worst state (mW)
     - 30 (tt)
     - 19.8
     - 25.0
     - 17.7
     - 27.9
     - 19.8
     - 24.7
   * - VDDA plus IREF current with PD high (uA)
     - 5 (fast_hot)
     - 2.13
     - 1.62
     - 2.21
     - 1.55
     - 2.13
     - 1.37
   * - Wake-up to 0.2 dB and 1 degree, state 0 (ns)
     - 500
     - 80.1
     - 75.0
     - 79.9
     - 75.0
     - 80.2
     - 74.5
   * - Highest npn13G2 VCE while conducting, wake-up (V)
     - 1.5
     - 1.35
     - 1.32
     - 1.26
     - 1.45
     - 1.35
     - 1.46
   * - Highest npn13G2 VCE with PD high (V)
     - 1.5
     - 0.46
     - 0.24
     - 0.45
     - 0.25
     - 0.46
     - 0.24
   * - Filter I/Q phase error, worst in band (deg)
     - 1.6
     - 0.52
     - 0.74
     - 0.56
     - 0.38
     - 0.52
     - 0.44
   * - Filter I/Q gain error, worst in band (dB)
     - 0.2
     - 0.02
     - 0.12
     - 0.10
     - 0.02
     - 0.02
     - 0.03
   * - Chain gain, state 8 (dB)
     -
     - 11.9
     - 11.9
     - 10.0
     - 13.7
     - 11.9
     - 13.4
   * - Buffer collector-emitter voltage, settled (V)
     - 1.5 (model 1.6)
     - 1.35
     - 1.32
     - 1.25
     - 1.44
     - 1.35
     - 1.46
   * - Buffer tail node (V)
     -
     - 0.91
     - 0.63
     - 0.82
     - 0.66
     - 0.91
     - 0.43
   * - Output common mode (V)
     - 1.5 to VDDA - 0.3
     - 2.18
     - 1.85
     - 2.01
     - 1.98
     - 2.18
     - 1.74
   * - DAC unit current (uA)
     -
     - 42.3
     - 59.3
     - 41.6
     - 60.2
     - 42.3
     - 59.3
   * - DAC worst weight error (units)
     -
     - 0.003
     - 0.010
     - 0.003
     - 0.006
     - 0.003
     - 0.010
   * - DAC tails at the vector emitters' level (V)
     -
     - 1.33
     - 1.19
     - 1.08
     - 1.44
     - 1.33
     - 1.19
   * - DAC cascode margin to saturation there (V)
     - 0
     - 0.53
     - 0.06
     - 0.30
     - 0.29
     - 0.53
     - 0.06
   * - DAC source margin to saturation there (V)
     - 0
     - 0.10
     - 0.13
     - 0.09
     - 0.14
     - 0.10
     - 0.13
   * - Level shifter, slowest output edge (ns)
     -
     - 1.74
     - 2.05
     - 2.02
     - 1.80
     - 1.84
     - 2.09
   * - Tail difference settled to 1 % after a sign edge (ns)
     -
     - 2.1
     - 2.1
     - 2.3
     - 1.9
     - 2.2
     - 2.1
   * - Time constants from IREF to the DAC full scale (ns)
     - 30
     - 15.8
     - 16.5
     - 15.7
     - 16.6
     - 15.8
     - 16.7
   * - Time constants from IREF to CAS_GATE (ns)
     - 30
     - 18.0
     - 19.1
     - 17.5
     - 19.5
     - 18.0
     - 20.0
   * - DAC full scale settled to 1 % after PD falls (ns)
     -
     - 81
     - 80
     - 82
     - 80
     - 81
     - 80
   * - Bias block and loads with PD high (nA)
     -
     - 6
     - 16
     - 5
     - 16
     - 6
     - 16

Findings
--------

No block stops working at the crossings, and every row that the ``states``, ``powerdown`` and ``wakeup``
benches carry is met at all six, the two npn13G2 stress rows included.

- The buffer's VCE is highest at fast_devices_slow_passives_low_supply, 1.46 V settled and while it wakes,
  40 mV under the 1.5 V rule. The drop that sets VB_RF is twice the load drop and both follow the slow rppd, so
  their difference grows with the resistors while the fast HBT's VBE is small. The same crossing puts the
  buffer's tail node at 0.43 V, the lowest in the macro. A tail unit keeps 95 % of its current at 0.5 V of drain
  there (``bias_dc``), and the chain gain is 13.4 dB.
- The level shifters flip both ways at slow_cold_high_supply_low_logic, with 1.84 ns for the slowest edge and
  the tails settled to 1 % in 2.2 ns. Apart from the level shifter, that crossing gives the figures of
  slow_cold_high_supply exactly, because VDDL reaches nothing else of the analog core.
- With PD high the macro draws up to 2.21 uA (slow_devices_fast_passives), against the row's 5 uA at fast_hot.
  The datasheet's power-down row gives the range over the corners and these crossings.
- The output common mode spans 1.74 to 2.18 V over the crossings, within the combiner's 1.5 V to VDDA - 0.3 V
  at each one's supply.
- At fast_hot_low_supply and fast_devices_slow_passives_low_supply the DAC cascodes keep only 0.065 V of margin
  to saturation at the chain's own tail level, because CAS_GATE rises when hot while the low supply pulls the
  vector emitters down. The worst weight error there is 0.010 units, and the states rows are met.

The first run of the four original crossings, with the bias of the first cut, found the buffer's VCE at 1.57 V
at slow_cold_high_supply and the DAC cascodes 50 mV out of saturation at fast_hot_low_supply. The base bias
resistor went from 2.5 to 2.9 kohm and the cascode diode from 2 to 2.5 um (``doc/design_failures.rst``). VB_RF
has since moved from a drop above ground to a drop below VDDA, which holds the buffer's VCE near 0.45 V plus VBE
at any supply, and these cases stay in ``make crossings``.
