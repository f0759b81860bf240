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

.. results start

.. results end
