Design review: second round
===========================

Cases found by reading the plan and the specification, each checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix or reason
     - Covered by
   * - The dither tap stepped on the top turn, while the lo comparator is in use, so vl is still settling when lo decides.
     - Major: the dither shrinks and depends on the input.
     - pulsegen steps the tap count on the synchronised bottom turn (dir falling), and pulse stays on the top turn. The taps carry their decoupling ahead of the selector, and the selector path is about 0.5 kohm, so vl follows a new tap within a few nanoseconds.
     - whole bench, figure whole.vl_drift_mv: the largest change of vl between a top turn and the bottom turn that follows. The CI run of commit fdf95c8 (schematic) gives 5.6 mV at tt, 4.2 at slow and 7.1 at fast. The tap step itself settles within nanoseconds; what remains is vl sagging under the lo comparator's kick while it is clocked on the down ramp, the same effect as the open lo threshold shift (cmp bench), and it stays open with that row.
