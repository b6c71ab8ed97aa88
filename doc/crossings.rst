Crossings
=========

The locked corners pair the slow process with cold and the low supply, and the fast process with hot and the
high supply. The specification's ranges also allow the other pairings, so we run each block's shortest bench
once at four crossings before the corners count as closed. The crossings are held in ``benches/crossings.toml``,
outside ``signoff/`` so that CI does not run them. That configuration includes the project's bench and cell
lists but not the locked limits, whose corners would add up with these.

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

How it was run
--------------

``make crossings`` runs::

    signoff sim benches/crossings.toml rf_chain vector_dac level_shift_switch bias_dc bias_pd bias_wake powerdown states
        --corner slow_cold_high_supply,fast_hot_low_supply,slow_devices_fast_passives,fast_devices_slow_passives
        --samples 0 -j 2

Every figure below comes from that run, made after the two changes that the findings below describe, without
mismatch. The polyphase filter is simulated from its extracted layout (C only) and every other block from its
schematic with estimated wire loads. The benches cover the buffer, filter, vector cells and output stage
(``rf_chain``), the DAC with its vector cell (``vector_dac``), the level shifter (``level_shift_switch``), the bias
block (``bias_dc``, ``bias_pd``, ``bias_wake``) and the macro's own shortest rows (``states`` without mismatch,
``powerdown``). The run took 4 minutes on two cores. Mismatch, the switching, wake-up, noise and compression
benches were not run at the crossings.

Results
-------

The limit column gives the specification's row where one exists, and otherwise the budget or the model limit
that the figure is held to in the architecture.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - RMS phase error, 64 states (deg)
     - 2.5
     - 0.49
     - 0.63
     - 0.55
     - 0.45
   * - RMS amplitude error, 64 states (dB)
     - 0.5
     - 0.073
     - 0.088
     - 0.082
     - 0.070
   * - Mean gain at 2.45 GHz (dB)
     - 6 min
     - 12.0
     - 12.0
     - 10.1
     - 13.8
   * - Active power, worst state (mW)
     - 30 (tt)
     - 19.8
     - 25.1
     - 17.6
     - 28.0
   * - VDDA plus IREF current with PD high (uA)
     - 5 (fast_hot)
     - 2.12
     - 1.61
     - 2.20
     - 1.54
   * - Filter I/Q phase error, worst in band (deg)
     - 1.6
     - 0.47
     - 0.70
     - 0.52
     - 0.34
   * - Filter I/Q gain error, worst in band (dB)
     - 0.2
     - 0.02
     - 0.13
     - 0.10
     - 0.02
   * - Chain gain, state 8 (dB)
     -
     - 11.9
     - 12.0
     - 10.2
     - 13.7
   * - Buffer collector-emitter voltage (V)
     - 1.5 (model 1.6)
     - 1.44
     - 0.99
     - 1.41
     - 0.92
   * - Output common mode (V)
     - 1.5 to VDDA - 0.3
     - 2.18
     - 1.85
     - 2.01
     - 1.98
   * - DAC unit current (uA)
     -
     - 42.3
     - 59.3
     - 41.6
     - 60.2
   * - DAC worst weight error (units)
     -
     - 0.003
     - 0.010
     - 0.003
     - 0.006
   * - DAC tails at the vector emitters' level (V)
     -
     - 1.33
     - 1.19
     - 1.08
     - 1.44
   * - DAC cascode margin to saturation there (V)
     - 0
     - 0.53
     - 0.07
     - 0.30
     - 0.29
   * - DAC source margin to saturation there (V)
     - 0
     - 0.10
     - 0.13
     - 0.09
     - 0.14
   * - Level shifter, slowest output edge (ns)
     -
     - 1.74
     - 2.05
     - 2.02
     - 1.80
   * - Tail difference settled to 1 % after a sign edge (ns)
     -
     - 2.1
     - 2.1
     - 2.3
     - 1.9
   * - Time constants from IREF to the DAC full scale (ns)
     - 30
     - 16.5
     - 17.3
     - 16.5
     - 17.4
   * - Time constants from IREF to CAS_GATE (ns)
     - 30
     - 18.7
     - 19.9
     - 18.2
     - 20.3
   * - DAC full scale settled to 1 % after PD falls (ns)
     -
     - 84
     - 83
     - 85
     - 82
   * - Bias block and loads with PD high (nA)
     -
     - 7
     - 17
     - 6
     - 17

Findings
--------

No block stops working at the crossings, and every row that the ``states`` and ``powerdown`` benches carry is
met at all four. The first run, before the changes below, found two headroom figures outside their budget.

- The buffer's collector-emitter voltage reached 1.57 V at slow_cold_high_supply and 1.51 V at
  slow_devices_fast_passives, above the 1.5 V that the architecture allows and 35 mV under the model's vce_max
  of 1.6 V. The buffer's collectors sit a fixed drop below VDDA, while its emitters follow VB_RF, which does not
  follow VDDA. We raised the base bias resistor in the bias block from 2.5 to 2.9 kohm, which lifts VB_RF by
  about 0.12 V. The buffer's VCE is now 1.44 V at most, and the chain gain moved by less than 0.1 dB.
- At fast_hot_low_supply the DAC cascodes left saturation by 50 mV at the chain's own tail level (1.19 V),
  because CAS_GATE rises to 1.76 V when hot while the low supply pulls the vector emitters down. The cost was
  small (a worst weight error of 0.012 units), and the states rows were met. We widened the cascode diode in the
  bias block from 2 to 2.5 um, which lowers CAS_GATE by about 0.1 V and moves that headroom from the sources to
  the cascodes. The sources now keep at least 0.09 V and the cascodes 0.07 V at every crossing.

The filter stays within its I/Q budgets at every crossing (0.70 degrees and 0.13 dB at worst). Slow devices
with fast passives give the lowest gain of the four (10.1 dB against the row's 6 dB), because the low-value
load resistors and the slow HBT's larger emitter resistance both cut each stage's gm R.

Both findings are mended, and their cases stay in ``make crossings``.

The buffer's degeneration was halved after this run, to lower the noise figure (``doc/blocks.rst``). Only
``rf_chain`` was run again at the four crossings (``signoff sim benches/crossings.toml rf_chain --corner`` with the
four crossings, ``--samples 0``). It gave a chain gain of 14.3, 14.3, 12.3 and 16.3 dB and a buffer
collector-emitter voltage of 1.44, 0.98, 1.41 and 0.91 V, in the order of the table. The filter's I/Q figures
did not change, and the other rows of the table predate the change.
