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

Every figure below comes from that run, without mismatch. The polyphase filter is simulated from its extracted
layout (C only) and every other block from its schematic with estimated wire loads. The benches
cover the buffer, filter, vector cells and output stage (``rf_chain``), the DAC with its vector cell
(``vector_dac``), the level shifter (``level_shift_switch``), the bias block (``bias_dc``, ``bias_pd``,
``bias_wake``) and the macro's own shortest rows (``states`` without mismatch, ``powerdown``). The run took
about 8 minutes on two cores. Mismatch, the switching, wake-up, noise and compression benches were not run at the
crossings.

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
     - 0.089
     - 0.082
     - 0.070
   * - Mean gain at 2.45 GHz (dB)
     - 6 min
     - 12.0
     - 12.1
     - 10.1
     - 13.8
   * - Active power, worst state (mW)
     - 30 (tt)
     - 19.8
     - 25.1
     - 17.7
     - 28.1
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
     - 10.1
     - 13.7
   * - Buffer collector-emitter voltage (V)
     - 1.5 (model 1.6)
     - 1.57
     - 1.13
     - 1.51
     - 1.09
   * - Output common mode (V)
     - 1.5 to VDDA - 0.3
     - 2.18
     - 1.85
     - 2.01
     - 1.98
   * - DAC unit current (uA)
     -
     - 42.5
     - 59.8
     - 41.8
     - 60.6
   * - DAC worst weight error (units)
     -
     - 0.002
     - 0.012
     - 0.002
     - 0.004
   * - DAC tails at the vector emitters' level (V)
     -
     - 1.33
     - 1.19
     - 1.08
     - 1.44
   * - DAC cascode margin to saturation there (V)
     - 0
     - 0.45
     - -0.05
     - 0.22
     - 0.17
   * - DAC source margin to saturation there (V)
     - 0
     - 0.18
     - 0.23
     - 0.17
     - 0.25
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
     - 2.0
   * - Time constants from IREF to the DAC full scale (ns)
     - 30
     - 16.4
     - 17.2
     - 16.4
     - 17.3
   * - Time constants from IREF to CAS_GATE (ns)
     - 30
     - 19.7
     - 22.6
     - 19.2
     - 22.6
   * - DAC full scale settled to 1 % after PD falls (ns)
     -
     - 83
     - 82
     - 84
     - 81
   * - Bias block and loads with PD high (nA)
     -
     - 7
     - 17
     - 6
     - 17

Findings
--------

No block stops working at the crossings, and every row that the ``states`` and ``powerdown`` benches carry is
met at all four. Two headroom figures leave their budget or come close to a limit.

- The buffer's collector-emitter voltage reached 1.57 V at slow_cold_high_supply and 1.51 V at
  slow_devices_fast_passives in this run, above the 1.5 V that the architecture allows and 35 mV under the
  model's vce_max of 1.6 V. The buffer's collectors sit a fixed drop below VDDA, while its emitters follow VB_RF,
  which does not follow VDDA. We mended it by raising the base bias resistor in the bias block from 2.5 to
  2.9 kohm, which lifts VB_RF by about 0.12 V. The rerun of ``rf_chain`` at the three crossings that matter
  (``signoff sim benches/crossings.toml rf_chain --corner slow_cold_high_supply,slow_devices_fast_passives,
  fast_hot_low_supply --samples 0``, schematic, filter extracted) gave 1.44, 1.41 and 0.99 V, and the chain
  gain moved by less than 0.1 dB.
- At fast_hot_low_supply the DAC cascodes left saturation by 50 mV at the chain's own tail level (1.19 V),
  because CAS_GATE rises to 1.76 V when hot while the low supply pulls the vector emitters down. The cost was
  small (a worst weight error of 0.012 units, against 0.002 at the slow crossings), and the states rows were
  met. We mended it by widening the cascode diode in the bias block from 2 to 2.5 um, which lowers CAS_GATE by
  about 0.1 V and moves that headroom from the sources to the cascodes. The rerun of ``vector_dac`` at the
  four crossings (``signoff sim benches/crossings.toml vector_dac --corner ... --samples 0``, schematic) gave a
  margin of at least 0.093 V on the sources and 0.065 V on the cascodes, and a worst weight error of 0.010 units.
  The DAC rows of the table above predate that change.

The filter stays within its I/Q budgets at every crossing (0.70 degrees and 0.13 dB at worst). Slow devices
with fast passives give the lowest gain of the four (10.1 dB against the row's 6 dB), because the low-value
load resistors and the slow HBT's larger emitter resistance both cut each stage's gm R.

Both findings are mended, and their cases are kept as runs of ``make crossings``.
