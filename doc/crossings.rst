Crossings
=========

The three sign-off corners pair slow MOS with cold and wcs passives, and fast MOS with hot
and bcs passives. The specification's ranges also hold where these cross, and the limiter's
knee, the trim code and the reference all move differently with MOS, passives and
temperature. signoff/crossings.toml runs the short benches at eight such corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - Resistors, capacitors
   * - ss_hot
     - ss
     - 70 C
     - wcs
   * - ff_cold
     - ff
     - 0 C
     - bcs
   * - tt_cold, tt_hot
     - tt
     - 0 C, 70 C
     - typical
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - 0 C, 70 C
     - bcs
   * - ff_wcs_cold, ff_wcs_hot
     - ff
     - 0 C, 70 C
     - wcs

Each row carries the limit of the specification row or project row that it stands for.
rf_steady runs at -10 dBm into 1 Mohm at the three ss crossings only, where the clamp is
weakest. The table is written by ``make results`` from the run's spec/table.md.

The core in every run is its extraction with the fingers merged, while bias and pgood are
still schematics; Source names each block and how it ran. The rows with 20 samples name every crossing, so each crossing runs its own samples.
clamp_iv sweeps the rail at 0 C and at 70 C in every run, whatever the crossing's temperature,
and reads the current at 0.95 V from a short transient held there with the rectifier's stages
on their resolved side. Every row is met and the configuration ends SIGNOFF PASS. The closest
are the core's current at 0.95 V (0.245 uA at ff_cold against 0.25 uA) and the rail current
at 1.0 V (0.482 uA at ff with wcs passives and 70 C against 0.5 uA); both missed before the
bench held the stages resolved and the limiter's bias mirror was cut (doc/failures.rst).

.. results start

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - Rail at -10 dBm into 1 Mohm (clamped), the specification's limit
     - at most 1.3
     - 1.2264
     - V
     - ss_bcs_hot prf_dbm=-10 rload=1000000
     - core extracted, bias and pgood schematic
     - met
   * - Power-good rising threshold after trim, over mismatch, the specification's limit
     - at least 0.85, at most 0.95
     - 0.923
     - V
     - ss_bcs_hot sample 3
     - core extracted, bias and pgood schematic
     - met
   * - Trim code that the 27 C search picks, two codes inside either end over mismatch
     - at least 2, at most 13
     - 13
     -  
     - ff_wcs_cold sample 5
     - core extracted, bias and pgood schematic
     - met
   * - Power-good hysteresis, the specification's limit
     - at least 50, at most 120
     - 80
     - mV
     - ff_cold
     - core extracted, bias and pgood schematic
     - met
   * - Rail at the first rise of power-good during the 10 us ramp, the specification's limit
     - at least 0.8
     - 1.1157
     - V
     - ff_wcs_hot
     - core extracted, bias and pgood schematic
     - met
   * - Power-good high after the end of the ramp, the specification's limit
     - at most 20
     - 5.7459
     - us
     - ss_bcs_cold
     - core extracted, bias and pgood schematic
     - met
   * - Reference current 20 us after the ramp, the specification's limit
     - at least 10
     - 20.345
     - nA
     - ff_wcs_cold
     - core extracted, bias and pgood schematic
     - met
   * - Rail current with no RF at 1.0 V, the specification's typical limit held at the crossings
     - at most 0.5
     - 0.48216
     - uA
     - ff_wcs_hot
     - core extracted, bias and pgood schematic
     - met
   * - Core rail current at 0.95 V with the reference running, the plan's budget
     - at most 0.25
     - 0.24496
     - uA
     - ff_cold sample 17
     - core extracted, bias and pgood schematic
     - met
   * - Core rail current at 1.3 V with the reference running, the plan's budget
     - at least 80
     - 396.06
     - uA
     - ff_wcs_cold sample 5
     - core extracted, bias and pgood schematic
     - met
   * - Rail where the clamp takes 1 uA at the trimmed code, at 0 and 70 C, the project row
     - at least 1.1, at most 1.285
     - 1.2514
     - V
     - ff_wcs_cold sample 5
     - core extracted, bias and pgood schematic
     - met
   * - Shunt limiter loop phase margin while clamping, the specification's limit
     - at least 45
     - 50.71
     - deg
     - ff_wcs_hot
     - core extracted, bias and pgood schematic
     - met

Figures from the sign-off run of .ci/run on a fresh clone of commit 73e5826, 2026-12-27 (signoff run signoff/harvest.toml beside signoff/crossings.toml and signoff/coldstart.toml on 8 cores, 2174 s for the whole of CI).

.. results end
