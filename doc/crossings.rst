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
   | Phase margin of the averager's feedback loop | at least 45 | 93.933 | deg | ff_lowv_hot | 93.933 | 93.933 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 18.262 | MHz | ff_lowv_hot | 18.262 | 18.262 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 63.14 | deg | ff_lowv_hot | 63.14 | 63.14 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 22.96 | Hz | ff_lowv_hot temp=125 | 22.96 | 22.96 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 99.613 | dB | ff_lowv_hot | 99.613 | 99.613 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 99.613 | dB | ff_lowv_hot | 99.613 | 99.613 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 65.738 | dB | ff_lowv_hot | 65.738 | 65.738 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 123.57 | deg | ff_lowv_hot | 123.57 | 123.57 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 29.2 | us | ff_lowv_hot | 29.2 | 29.2 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 11.6 | us | ff_lowv_hot | 11.6 | 11.6 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 34.8 | us | ff_lowv_hot sample 2 | 27.2 | 34.8 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 11.6 | us | ff_lowv_hot sample 2 | 11.5 | 11.6 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 254.64 | uA | ff_lowv_hot | 254.64 | 254.64 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0055573 |  | ff_lowv_hot, sigma/mean of 10 samples | 0.0055573 | 0.0055573 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7097 | % | ff_lowv_hot | 1.7097 | 1.7097 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ff_lowv_hot | 1 | 1 | met on the schematic |

ss_rclow_cold
-------------

ss, 1.62 V, -40 C, res and cap low.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 94.608 | deg | ss_rclow_cold | 94.608 | 94.608 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 28.771 | MHz | ss_rclow_cold | 28.771 | 28.771 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 66.444 | deg | ss_rclow_cold | 66.444 | 66.444 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 22.41 | Hz | ss_rclow_cold temp=125 | 22.41 | 22.41 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 104.64 | dB | ss_rclow_cold | 104.64 | 104.64 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 104.64 | dB | ss_rclow_cold | 104.64 | 104.64 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 69.616 | dB | ss_rclow_cold | 69.616 | 69.616 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 115.1 | deg | ss_rclow_cold | 115.1 | 115.1 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 10.3 | us | ss_rclow_cold | 10.3 | 10.3 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 10.3 | us | ss_rclow_cold | 10.3 | 10.3 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 63.4 | us | ss_rclow_cold sample 5 | 10.3 | 63.4 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 10.4 | us | ss_rclow_cold sample 2 | 10 | 10.4 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 246.21 | uA | ss_rclow_cold | 246.21 | 246.21 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0085223 |  | ss_rclow_cold, sigma/mean of 10 samples | 0.0085223 | 0.0085223 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.6933 | % | ss_rclow_cold | 1.6933 | 1.6933 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met on the schematic |

ff_rchigh_hot
-------------

ff, 1.98 V, 125 C, res and cap high.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 93.856 | deg | ff_rchigh_hot | 93.856 | 93.856 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 19.291 | MHz | ff_rchigh_hot | 19.291 | 19.291 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 74.066 | deg | ff_rchigh_hot | 74.066 | 74.066 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 18.28 | Hz | ff_rchigh_hot temp=125 | 18.28 | 18.28 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 101.94 | dB | ff_rchigh_hot | 101.94 | 101.94 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 101.94 | dB | ff_rchigh_hot | 101.94 | 101.94 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 66.243 | dB | ff_rchigh_hot | 66.243 | 66.243 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 124.83 | deg | ff_rchigh_hot | 124.83 | 124.83 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 30.4 | us | ff_rchigh_hot | 30.4 | 30.4 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 11.9 | us | ff_rchigh_hot | 11.9 | 11.9 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 31.3 | us | ff_rchigh_hot sample 3 | 11.9 | 31.3 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 12.1 | us | ff_rchigh_hot sample 5 | 11.9 | 12.1 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 259.88 | uA | ff_rchigh_hot | 259.88 | 259.88 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0055761 |  | ff_rchigh_hot, sigma/mean of 10 samples | 0.0055761 | 0.0055761 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.8022 | % | ff_rchigh_hot | 1.8022 | 1.8022 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | ff_rchigh_hot | 1 | 1 | met on the schematic |

sf_cold
-------

sf, 1.8 V, -40 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 94.653 | deg | sf_cold | 94.653 | 94.653 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 34.426 | MHz | sf_cold | 34.426 | 34.426 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 70.519 | deg | sf_cold | 70.519 | 70.519 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.3 | Hz | sf_cold temp=125 | 20.3 | 20.3 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 105.87 | dB | sf_cold | 105.87 | 105.87 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 105.87 | dB | sf_cold | 105.87 | 105.87 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 69.885 | dB | sf_cold | 69.885 | 69.885 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 113.17 | deg | sf_cold | 113.17 | 113.17 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 10 | us | sf_cold | 10 | 10 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 10 | us | sf_cold | 10 | 10 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 24 | us | sf_cold sample 2 | 10 | 24 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 10.3 | us | sf_cold sample 5 | 9.9 | 10.3 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 251.39 | uA | sf_cold | 251.39 | 251.39 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0085886 |  | sf_cold, sigma/mean of 10 samples | 0.0085886 | 0.0085886 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7381 | % | sf_cold | 1.7381 | 1.7381 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | sf_cold | 1 | 1 | met on the schematic |

sf_hot
------

sf, 1.8 V, 125 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 93.829 | deg | sf_hot | 93.829 | 93.829 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 19.683 | MHz | sf_hot | 19.683 | 19.683 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 71.001 | deg | sf_hot | 71.001 | 71.001 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.3 | Hz | sf_hot temp=125 | 20.3 | 20.3 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 104.29 | dB | sf_hot | 104.29 | 104.29 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 104.29 | dB | sf_hot | 104.29 | 104.29 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 69.546 | dB | sf_hot | 69.546 | 69.546 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 112.31 | deg | sf_hot | 112.31 | 112.31 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 35.7 | us | sf_hot | 35.7 | 35.7 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 11.5 | us | sf_hot | 11.5 | 11.5 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 26 | us | sf_hot sample 3 | 11.5 | 26 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 11.6 | us | sf_hot sample 2 | 11.5 | 11.6 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 255.5 | uA | sf_hot | 255.5 | 255.5 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0057296 |  | sf_hot, sigma/mean of 10 samples | 0.0057296 | 0.0057296 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7582 | % | sf_hot | 1.7582 | 1.7582 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | sf_hot | 1 | 1 | met on the schematic |

fs_cold
-------

fs, 1.8 V, -40 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 94.504 | deg | fs_cold | 94.504 | 94.504 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 28.727 | MHz | fs_cold | 28.727 | 28.727 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 66.331 | deg | fs_cold | 66.331 | 66.331 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.51 | Hz | fs_cold temp=125 | 20.51 | 20.51 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 104.75 | dB | fs_cold | 104.75 | 104.75 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 104.75 | dB | fs_cold | 104.75 | 104.75 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 69.957 | dB | fs_cold | 69.957 | 69.957 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 112.15 | deg | fs_cold | 112.15 | 112.15 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 10.3 | us | fs_cold | 10.3 | 10.3 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 10.3 | us | fs_cold | 10.3 | 10.3 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 10.4 | us | fs_cold sample 1 | 10.3 | 10.4 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 10.4 | us | fs_cold sample 2 | 10.2 | 10.4 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 251.33 | uA | fs_cold | 251.33 | 251.33 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0083371 |  | fs_cold, sigma/mean of 10 samples | 0.0083371 | 0.0083371 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7367 | % | fs_cold | 1.7367 | 1.7367 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | fs_cold | 1 | 1 | met on the schematic |

fs_hot
------

fs, 1.8 V, 125 C.

Bench averager:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the averager's feedback loop | at least 45 | 93.838 | deg | fs_hot | 93.838 | 93.838 | met on the schematic |

Bench buffer:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Unity-gain buffer closed through the input capacitor into 2 pF: GBW | at least 8 | 16.962 | MHz | fs_hot | 16.962 | 16.962 | met on the schematic |
   | Unity-gain buffer closed through the input capacitor into 2 pF: phase margin | at least 55 | 68.388 | deg | fs_hot | 68.388 | 68.388 | met on the schematic |
   | Lower -3 dB corner of the buffer at 125 C | at most 2000 | 20.51 | Hz | fs_hot temp=125 | 20.51 | 20.51 | met on the schematic |

Bench function:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone, at typical | at least 66 | 98.27 | dB | fs_hot | 98.27 | 98.27 | met on the schematic |
   | Common-mode rejection of the whole circuit in a transient with the 0.8 Vpp tone | at least 66 | 98.27 | dB | fs_hot | 98.27 | 98.27 | met on the schematic |

Bench gain:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC gain from the pair's gates | at least 60 | 63.319 | dB | fs_hot | 63.319 | 63.319 | met on the schematic |

Bench servo:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Phase margin of the DC loop through the inverting gate's pseudo-resistor, open-loop use | at least 45 | 137.62 | deg | fs_hot | 137.62 | 137.62 | met on the schematic |

Bench startup:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Time from the start of the supply ramp until out stays within 10 mV of its operating point, settle held for the first 20 us | at most 500 | 61.5 | us | fs_hot | 61.5 | 61.5 | met on the schematic |
   | Start-up in the unity-gain buffer: out within 10 mV of its operating point 500 us after the ramp starts, settle held for the first 20 us | at most 500 | 12 | us | fs_hot | 12 | 12 | met on the schematic |
   | Start-up as in the startup row, with mismatch | at most 500 | 74.4 | us | fs_hot sample 2 | 53.8 | 74.4 | met on the schematic |
   | Start-up in the unity-gain buffer as in the startup_buffer row, with mismatch | at most 500 | 12.1 | us | fs_hot sample 5 | 11.9 | 12.1 | met on the schematic |

Bench supply:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Supply current | at most 330 | 256.11 | uA | fs_hot | 256.11 | 256.11 | met on the schematic |
   | Supply current over ten mismatch samples: sigma over mean (0.02 is 2 %) | at most 0.02 | 0.0055702 |  | fs_hot, sigma/mean of 10 samples | 0.0055702 | 0.0055702 | met on the schematic |

Bench trim:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trim range, smaller of the two signs, as a share of 2C | at least 1.575 | 1.7577 | % | fs_hot | 1.7577 | 1.7577 | met on the schematic |
   | Residue monotonic over all 127 signed codes (1 = yes) | at least 1 | 1 |  | fs_hot | 1 | 1 | met on the schematic |

