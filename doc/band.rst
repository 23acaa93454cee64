CMRR across the band
====================

This file is written by ``make band`` (``python3 -m tools.band_record``) and is not edited by hand.
Each mismatch sample is trimmed at 20 kHz, 27 C and 1.8 V as in production, and its CMRR is then
read by AC analysis about its settled operating point, with the input at mid-supply, at the corner
(``signoff sim sweeps/cedrel.toml band``, extracted core, stage 2 and bias on the schematic).
Figures are in dB.

- tt, 10 samples, least: 2 kHz 77.4 dB, 20 kHz 78.0 dB, 50 kHz 78.0 dB, 100 kHz 78.0 dB, 200 kHz 77.8 dB
- ff_hot, 10 samples, least: 2 kHz 76.6 dB, 20 kHz 77.6 dB, 50 kHz 77.6 dB, 100 kHz 77.6 dB, 200 kHz 77.6 dB

Failed samples: 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Code
     - 2 kHz
     - 20 kHz
     - 50 kHz
     - 100 kHz
     - 200 kHz
   * - tt
     - 1
     - +1
     - 77.4
     - 78.0
     - 78.0
     - 78.0
     - 77.8
   * - tt
     - 2
     - +0
     - 88.3
     - 94.9
     - 94.6
     - 93.4
     - 90.3
   * - tt
     - 3
     - +1
     - 78.5
     - 78.6
     - 78.6
     - 78.6
     - 78.5
   * - tt
     - 4
     - +1
     - 95.9
     - 96.3
     - 96.2
     - 96.0
     - 95.0
   * - tt
     - 5
     - +0
     - 84.9
     - 85.4
     - 85.4
     - 85.3
     - 85.2
   * - tt
     - 6
     - +1
     - 78.9
     - 78.2
     - 78.2
     - 78.2
     - 78.1
   * - tt
     - 7
     - +1
     - 79.2
     - 79.2
     - 79.2
     - 79.2
     - 79.2
   * - tt
     - 8
     - +0
     - 78.4
     - 78.9
     - 78.9
     - 78.8
     - 78.8
   * - tt
     - 9
     - +0
     - 83.6
     - 85.5
     - 85.5
     - 85.4
     - 85.0
   * - tt
     - 10
     - -1
     - 77.9
     - 78.4
     - 78.4
     - 78.4
     - 78.2
   * - ff_hot
     - 1
     - +1
     - 76.6
     - 77.7
     - 77.7
     - 77.7
     - 77.6
   * - ff_hot
     - 2
     - +0
     - 89.4
     - 97.9
     - 97.8
     - 97.1
     - 95.1
   * - ff_hot
     - 3
     - +1
     - 78.2
     - 78.4
     - 78.4
     - 78.4
     - 78.3
   * - ff_hot
     - 4
     - +1
     - 94.6
     - 98.7
     - 98.8
     - 98.8
     - 98.7
   * - ff_hot
     - 5
     - +0
     - 84.7
     - 84.6
     - 84.6
     - 84.6
     - 84.7
   * - ff_hot
     - 6
     - +1
     - 79.5
     - 78.0
     - 78.0
     - 78.0
     - 77.9
   * - ff_hot
     - 7
     - +1
     - 79.3
     - 79.4
     - 79.4
     - 79.4
     - 79.4
   * - ff_hot
     - 8
     - +0
     - 78.4
     - 79.3
     - 79.3
     - 79.3
     - 79.3
   * - ff_hot
     - 9
     - +0
     - 86.0
     - 86.5
     - 86.4
     - 86.4
     - 86.3
   * - ff_hot
     - 10
     - -1
     - 76.7
     - 77.6
     - 77.6
     - 77.6
     - 77.6
