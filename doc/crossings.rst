Crossings
=========

This file is written by ``make crossings`` (``python3 -m tools.crossings``) and is not edited by hand.
Each block's shortest bench runs once at the crossings of the specification's ranges, outside CI:
fast and hot at low supply, passives against transistors, and pair against mirror. The corners are
defined in ``crossings/cedrel.toml``; the benches simulate the extracted core with stage 2 and bias on the
schematic. Rows with mismatch samples run five samples here. A bench that left no table is listed as such.
Every table below is the one that ``signoff sim crossings/cedrel.toml BENCH --corner CORNER`` printed.

ff_lowv_hot
-----------

ff, 1.62 V, 125 C, res and cap low.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.379 | deg | ff_lowv_hot | 91.379 | 91.379 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 18.424 | MHz | ff_lowv_hot | 18.424 | 18.424 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 62.568 | deg | ff_lowv_hot | 62.568 | 62.568 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 24.09 | Hz | ff_lowv_hot temp=125 | 24.09 | 24.09 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 93.604 | dB | ff_lowv_hot | 93.604 | 93.604 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 93.604 | dB | ff_lowv_hot | 93.604 | 93.604 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 88.367 | dB | ff_lowv_hot move=-1 | 88.367 | 88.952 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 66.254 | dB | ff_lowv_hot | 66.254 | 66.254 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 108.72 | deg | ff_lowv_hot | 108.72 | 108.72 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 50.5 | us | ff_lowv_hot | 50.5 | 50.5 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.8 | us | ff_lowv_hot | 9.8 | 9.8 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 109 | us | ff_lowv_hot sample 5 | 24.7 | 109 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.8 | us | ff_lowv_hot sample 1 | 9.7 | 9.8 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 219.42 | uA | ff_lowv_hot | 219.42 | 219.42 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7236 | % | ff_lowv_hot | 1.7236 | 1.7236 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ff_lowv_hot | 1 | 1 | met on the schematic |

ss_rclow_cold
-------------

ss, 1.62 V, -40 C, res and cap low.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.212 | deg | ss_rclow_cold | 91.212 | 91.212 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 27.917 | MHz | ss_rclow_cold | 27.917 | 27.917 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 66.296 | deg | ss_rclow_cold | 66.296 | 66.296 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 22.22 | Hz | ss_rclow_cold temp=125 | 22.22 | 22.22 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 96.608 | dB | ss_rclow_cold | 96.608 | 96.608 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 96.608 | dB | ss_rclow_cold | 96.608 | 96.608 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 87.921 | dB | ss_rclow_cold move=1 | 87.921 | 97.709 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 70.554 | dB | ss_rclow_cold | 70.554 | 70.554 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 102.48 | deg | ss_rclow_cold | 102.48 | 102.48 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 9.8 | us | ss_rclow_cold | 9.8 | 9.8 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.8 | us | ss_rclow_cold | 9.8 | 9.8 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 9.8 | us | ss_rclow_cold sample 1 | 9.7 | 9.8 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.8 | us | ss_rclow_cold sample 1 | 9.7 | 9.8 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 204.13 | uA | ss_rclow_cold | 204.13 | 204.13 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7307 | % | ss_rclow_cold | 1.7307 | 1.7307 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met on the schematic |

ff_rchigh_hot
-------------

ff, 1.98 V, 125 C, res and cap high.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.239 | deg | ff_rchigh_hot | 91.239 | 91.239 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 20.631 | MHz | ff_rchigh_hot | 20.631 | 20.631 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 73.014 | deg | ff_rchigh_hot | 73.014 | 73.014 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 18.5 | Hz | ff_rchigh_hot temp=125 | 18.5 | 18.5 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 103.2 | dB | ff_rchigh_hot | 103.2 | 103.2 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 103.2 | dB | ff_rchigh_hot | 103.2 | 103.2 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 96.289 | dB | ff_rchigh_hot move=1 | 96.289 | 97.275 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 66.888 | dB | ff_rchigh_hot | 66.888 | 66.888 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 110.07 | deg | ff_rchigh_hot | 110.07 | 110.07 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 95.6 | us | ff_rchigh_hot | 95.6 | 95.6 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 10.2 | us | ff_rchigh_hot | 10.2 | 10.2 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 132.9 | us | ff_rchigh_hot sample 1 | 27.4 | 132.9 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 11.4 | us | ff_rchigh_hot sample 1 | 9.9 | 11.4 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 232.99 | uA | ff_rchigh_hot | 232.99 | 232.99 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.8189 | % | ff_rchigh_hot | 1.8189 | 1.8189 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ff_rchigh_hot | 1 | 1 | met on the schematic |

sf_cold
-------

sf, 1.8 V, -40 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.193 | deg | sf_cold | 91.193 | 91.193 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 32.953 | MHz | sf_cold | 32.953 | 32.953 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 71.325 | deg | sf_cold | 71.325 | 71.325 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.41 | Hz | sf_cold temp=125 | 20.41 | 20.41 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 95.926 | dB | sf_cold | 95.926 | 95.926 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 95.926 | dB | sf_cold | 95.926 | 95.926 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 79.4 | dB | sf_cold move=1 | 79.4 | 96.867 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 70.776 | dB | sf_cold | 70.776 | 70.776 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 103.01 | deg | sf_cold | 103.01 | 103.01 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 9.7 | us | sf_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.7 | us | sf_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 9.7 | us | sf_cold sample 4 | 9.5 | 9.7 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.7 | us | sf_cold sample 1 | 9.6 | 9.7 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 211.36 | uA | sf_cold | 211.36 | 211.36 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7756 | % | sf_cold | 1.7756 | 1.7756 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | sf_cold | 1 | 1 | met on the schematic |

sf_hot
------

sf, 1.8 V, 125 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.305 | deg | sf_hot | 91.305 | 91.305 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 20.12 | MHz | sf_hot | 20.12 | 20.12 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 70.666 | deg | sf_hot | 70.666 | 70.666 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.41 | Hz | sf_hot temp=125 | 20.41 | 20.41 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 99.467 | dB | sf_hot | 99.467 | 99.467 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 99.467 | dB | sf_hot | 99.467 | 99.467 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 79.951 | dB | sf_hot move=1 | 79.951 | 102.98 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 70.106 | dB | sf_hot | 70.106 | 70.106 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 103.24 | deg | sf_hot | 103.24 | 103.24 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 30.2 | us | sf_hot | 30.2 | 30.2 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.8 | us | sf_hot | 9.8 | 9.8 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 9.8 | us | sf_hot sample 2 | 9.7 | 9.8 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.8 | us | sf_hot sample 1 | 9.7 | 9.8 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 224.05 | uA | sf_hot | 224.05 | 224.05 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7722 | % | sf_hot | 1.7722 | 1.7722 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | sf_hot | 1 | 1 | met on the schematic |

fs_cold
-------

fs, 1.8 V, -40 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.181 | deg | fs_cold | 91.181 | 91.181 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 29.336 | MHz | fs_cold | 29.336 | 29.336 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 65.668 | deg | fs_cold | 65.668 | 65.668 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.79 | Hz | fs_cold temp=125 | 20.79 | 20.79 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 99.635 | dB | fs_cold | 99.635 | 99.635 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 99.635 | dB | fs_cold | 99.635 | 99.635 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 85.975 | dB | fs_cold move=1 | 85.975 | 100.47 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 70.972 | dB | fs_cold | 70.972 | 70.972 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 102.59 | deg | fs_cold | 102.59 | 102.59 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 9.7 | us | fs_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.7 | us | fs_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 |  | us |  |  |  | not measured |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 |  | us |  |  |  | not measured |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 215.26 | uA | fs_cold | 215.26 | 215.26 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7806 | % | fs_cold | 1.7806 | 1.7806 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | fs_cold | 1 | 1 | met on the schematic |

fs_hot
------

fs, 1.8 V, 125 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.192 | deg | fs_hot | 91.192 | 91.192 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 17.938 | MHz | fs_hot | 17.938 | 17.938 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 67.786 | deg | fs_hot | 67.786 | 67.786 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.79 | Hz | fs_hot temp=125 | 20.79 | 20.79 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 90.101 | dB | fs_hot | 90.101 | 90.101 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 90.101 | dB | fs_hot | 90.101 | 90.101 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 78.963 | dB | fs_hot move=1 | 78.963 | 88.05 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 63.962 | dB | fs_hot | 63.962 | 63.962 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 115.96 | deg | fs_hot | 115.96 | 115.96 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 28.6 | us | fs_hot | 28.6 | 28.6 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 11.7 | us | fs_hot | 11.7 | 11.7 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 117 | us | fs_hot sample 3 | 31.1 | 117 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 11.4 | us | fs_hot sample 1 | 9.9 | 11.4 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 227.24 | uA | fs_hot | 227.24 | 227.24 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7758 | % | fs_hot | 1.7758 | 1.7758 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | fs_hot | 1 | 1 | met on the schematic |

