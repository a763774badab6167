* ============================================================================
* static_filter.inc   Whole filter with static controls and its driver
* ============================================================================
* The bench adds the differential source vin. The code pins are driven by
* ve3 to ve0, which set_code.inc changes.

.include benches/macro_drive.inc

* supply and static controls
.include benches/static_controls.inc
