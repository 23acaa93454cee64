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
   | Phase margin of the averager's feedback loop | at least 45 | 91.351 | deg | ff_lowv_hot | 91.351 | 91.351 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 18.424 | MHz | ff_lowv_hot | 18.424 | 18.424 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 62.567 | deg | ff_lowv_hot | 62.567 | 62.567 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 24.09 | Hz | ff_lowv_hot temp=125 | 24.09 | 24.09 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 95.269 | dB | ff_lowv_hot | 95.269 | 95.269 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 95.269 | dB | ff_lowv_hot | 95.269 | 95.269 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 57.599 | dB | ff_lowv_hot move=-1 | 57.599 | 97.901 | missed on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 64 | us | ff_lowv_hot | 64 | 64 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.8 | us | ff_lowv_hot | 9.8 | 9.8 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 93.4 | us | ff_lowv_hot sample 2 | 23.6 | 93.4 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 11.2 | us | ff_lowv_hot sample 2 | 9.8 | 11.2 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 219.37 | uA | ff_lowv_hot | 219.37 | 219.37 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7239 | % | ff_lowv_hot | 1.7239 | 1.7239 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ff_lowv_hot | 1 | 1 | met on the schematic |

ss_rclow_cold
-------------

ss, 1.62 V, -40 C, res and cap low.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.198 | deg | ss_rclow_cold | 91.198 | 91.198 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 27.918 | MHz | ss_rclow_cold | 27.918 | 27.918 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 66.294 | deg | ss_rclow_cold | 66.294 | 66.294 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 22.22 | Hz | ss_rclow_cold temp=125 | 22.22 | 22.22 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 97.689 | dB | ss_rclow_cold | 97.689 | 97.689 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 97.689 | dB | ss_rclow_cold | 97.689 | 97.689 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 89.221 | dB | ss_rclow_cold move=-1 | 89.221 | 92.317 | met on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 9.7 | us | ss_rclow_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.7 | us | ss_rclow_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 9.8 | us | ss_rclow_cold sample 1 | 9.6 | 9.8 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.8 | us | ss_rclow_cold sample 1 | 9.8 | 9.8 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 204.1 | uA | ss_rclow_cold | 204.1 | 204.1 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7314 | % | ss_rclow_cold | 1.7314 | 1.7314 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met on the schematic |

ff_rchigh_hot
-------------

ff, 1.98 V, 125 C, res and cap high.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.214 | deg | ff_rchigh_hot | 91.214 | 91.214 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 20.632 | MHz | ff_rchigh_hot | 20.632 | 20.632 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 73.013 | deg | ff_rchigh_hot | 73.013 | 73.013 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 18.5 | Hz | ff_rchigh_hot temp=125 | 18.5 | 18.5 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 103.73 | dB | ff_rchigh_hot | 103.73 | 103.73 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 103.73 | dB | ff_rchigh_hot | 103.73 | 103.73 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 73.909 | dB | ff_rchigh_hot move=-1 | 73.909 | 95.251 | met on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 89.3 | us | ff_rchigh_hot | 89.3 | 89.3 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 10.1 | us | ff_rchigh_hot | 10.1 | 10.1 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 100.5 | us | ff_rchigh_hot sample 2 | 23.8 | 100.5 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 11.9 | us | ff_rchigh_hot sample 3 | 11.5 | 11.9 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 232.96 | uA | ff_rchigh_hot | 232.96 | 232.96 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.8195 | % | ff_rchigh_hot | 1.8195 | 1.8195 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ff_rchigh_hot | 1 | 1 | met on the schematic |

sf_cold
-------

sf, 1.8 V, -40 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.18 | deg | sf_cold | 91.18 | 91.18 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 32.954 | MHz | sf_cold | 32.954 | 32.954 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 71.322 | deg | sf_cold | 71.322 | 71.322 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.41 | Hz | sf_cold temp=125 | 20.41 | 20.41 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 97.015 | dB | sf_cold | 97.015 | 97.015 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 97.015 | dB | sf_cold | 97.015 | 97.015 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 82.723 | dB | sf_cold move=1 | 82.723 | 101.55 | met on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 23.6 | us | sf_cold | 23.6 | 23.6 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.7 | us | sf_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 24.9 | us | sf_cold sample 3 | 9.7 | 24.9 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.8 | us | sf_cold sample 2 | 9.7 | 9.8 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 211.32 | uA | sf_cold | 211.32 | 211.32 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7773 | % | sf_cold | 1.7773 | 1.7773 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | sf_cold | 1 | 1 | met on the schematic |

sf_hot
------

sf, 1.8 V, 125 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.276 | deg | sf_hot | 91.276 | 91.276 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 20.121 | MHz | sf_hot | 20.121 | 20.121 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 70.664 | deg | sf_hot | 70.664 | 70.664 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.41 | Hz | sf_hot temp=125 | 20.41 | 20.41 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 99.338 | dB | sf_hot | 99.338 | 99.338 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 99.338 | dB | sf_hot | 99.338 | 99.338 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 73.474 | dB | sf_hot move=-1 | 73.474 | 80.687 | met on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 9.8 | us | sf_hot | 9.8 | 9.8 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.8 | us | sf_hot | 9.8 | 9.8 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 25.5 | us | sf_hot sample 3 | 9.8 | 25.5 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.9 | us | sf_hot sample 2 | 9.8 | 9.9 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 224.03 | uA | sf_hot | 224.03 | 224.03 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7724 | % | sf_hot | 1.7724 | 1.7724 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | sf_hot | 1 | 1 | met on the schematic |

fs_cold
-------

fs, 1.8 V, -40 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.174 | deg | fs_cold | 91.174 | 91.174 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 29.337 | MHz | fs_cold | 29.337 | 29.337 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 65.665 | deg | fs_cold | 65.665 | 65.665 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.79 | Hz | fs_cold temp=125 | 20.79 | 20.79 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 100.3 | dB | fs_cold | 100.3 | 100.3 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 100.3 | dB | fs_cold | 100.3 | 100.3 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 89.687 | dB | fs_cold move=1 | 89.687 | 92.206 | met on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 22.1 | us | fs_cold | 22.1 | 22.1 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 9.7 | us | fs_cold | 9.7 | 9.7 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 41.2 | us | fs_cold sample 5 | 9.6 | 41.2 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 9.8 | us | fs_cold sample 2 | 9.7 | 9.8 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 215.24 | uA | fs_cold | 215.24 | 215.24 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7816 | % | fs_cold | 1.7816 | 1.7816 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | fs_cold | 1 | 1 | met on the schematic |

fs_hot
------

fs, 1.8 V, 125 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 91.173 | deg | fs_hot | 91.173 | 91.173 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 17.939 | MHz | fs_hot | 17.939 | 17.939 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 67.786 | deg | fs_hot | 67.786 | 67.786 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.79 | Hz | fs_hot temp=125 | 20.79 | 20.79 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 91.226 | dB | fs_hot | 91.226 | 91.226 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 91.226 | dB | fs_hot | 91.226 | 91.226 | met on the schematic |
   | Common-mode rejection as in the function row, after the input level has moved across the whole input range since settle fell | at least 66 | 53.807 | dB | fs_hot move=-1 | 53.807 | 83.763 | missed on the schematic |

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
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 30.4 | us | fs_hot | 30.4 | 30.4 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 10.4 | us | fs_hot | 10.4 | 10.4 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 88.9 | us | fs_hot sample 3 | 25.3 | 88.9 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 12 | us | fs_hot sample 3 | 11.5 | 12 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 227.21 | uA | fs_hot | 227.21 | 227.21 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7763 | % | fs_hot | 1.7763 | 1.7763 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | fs_hot | 1 | 1 | met on the schematic |

