Corner crossings
================

Each block's shortest testbench was run once at the crossings that the specification's
ranges allow, beside the four sign-off corners, by ``make crossings`` (2026-12-21). The blocks are schematics, and loop, offset and settle
simulate the extracted MDAC core. Status is signoff's own word for each figure. The runs
of each bench were made at these commits: ota 1937fcb; loop 1937fcb; startup 1937fcb; bootsw 1937fcb; comparator 1937fcb; offset 207862f; settle 09c6310-dirty, 207862f, 3f16a21.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, passives, temperature, supply
   * - ss_cold_3v6
     - slow MOS, wcs passives, -40 C, 3.6 V
   * - ff_hot_3v0
     - fast MOS, bcs passives, 125 C, 3.0 V
   * - ss_fastpass_hot
     - slow MOS, bcs passives, 125 C, 3.0 V
   * - ff_slowpass_cold
     - fast MOS, wcs passives, -40 C, 3.6 V

.. list-table::
   :header-rows: 1

   * - bench (block)
     - row
     - limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_fastpass_hot
     - ff_slowpass_cold
   * - ota (ota)
     - OTA DC gain (schematic)
     - at least 66 dB
     - 81.015 (met on the schematic)
     - 80.042 (met on the schematic)
     - 79.39 (met on the schematic)
     - 80.959 (met on the schematic)
   * - loop (ota with both capacitor sets and their switches)
     - differential loop phase margin at the amplify-phase feedback factor and load (extracted)
     - at least 55 deg
     - 86.817 (met on the schematic)
     - 86.528 (met on the schematic)
     - 87.245 (met on the schematic)
     - 86.507 (met on the schematic)
   * - loop (ota with both capacitor sets and their switches)
     - common-mode feedback loop phase margin in the amplify phase (extracted)
     - at least 45 deg
     - 87.403 (met on the schematic)
     - 88.419 (met on the schematic)
     - 89.049 (met on the schematic)
     - 87.134 (met on the schematic)
   * - startup (bias)
     - bias generator start-up after the supply ramp
     - at most 5 us
     - 0.14939 (met on the schematic)
     - 0.16964 (met on the schematic)
     - 0.18773 (met on the schematic)
     - 0.13066 (met on the schematic)
   * - bootsw (bootsw)
     - input switch on-resistance over the input 10 % beyond full scale (schematic)
     - at most 100 ohm
     - 29.884 (met on the schematic)
     - 57.176 (met on the schematic)
     - 67.987 (met on the schematic)
     - 24.88 (met on the schematic)
   * - bootsw (bootsw)
     - largest boosted gate-source voltage of the input switch, kept within the kit's 3.3 V rating (schematic)
     - at most 3.3 V
     - 3.1992 (met on the schematic)
     - 2.6069 (met on the schematic)
     - 2.647 (met on the schematic)
     - 3.1581 (met on the schematic)
   * - comparator (comparator and ladder)
     - comparator decision with 10 mV overdrive, strobe to output (schematic)
     - at most 4 ns
     - 0.35819 (met on the schematic)
     - 0.56944 (met on the schematic)
     - 0.6878 (met on the schematic)
     - 0.28876 (met on the schematic)
   * - comparator (comparator and ladder)
     - wrong comparator decisions over the overdrive set, both thresholds (schematic)
     - at most 0
     - 0 (met on the schematic)
     - 0 (met on the schematic)
     - 0 (met on the schematic)
     - 0 (met on the schematic)
   * - offset (mdac, zero-input residue)
     - r1 (printed, no row at this corner)
     -
     - -0.00020185 (not judged here)
     - 0.00035026 (not judged here)
     - 0.00019698 (not judged here)
     - -0.00020227 (not judged here)
   * - offset (mdac, zero-input residue)
     - residue_mv (printed, no row at this corner)
     -
     - -0.20185 (not judged here)
     - 0.35026 (not judged here)
     - 0.19698 (not judged here)
     - -0.20227 (not judged here)
   * - offset (mdac, zero-input residue)
     - offset_mv (printed, no row at this corner)
     -
     - -0.084105 (not judged here)
     - 0.14594 (not judged here)
     - 0.082075 (not judged here)
     - -0.084278 (not judged here)
   * - settle (whole converter)
     - residue error 60 ns after a 1 V differential step (extracted)
     - at most 0.5 mV
     - 0.1254 (met on the schematic)
     - 0.0121 (met on the schematic)
     - 0.0066 (met on the schematic)
     - 0.1273 (met on the schematic)
