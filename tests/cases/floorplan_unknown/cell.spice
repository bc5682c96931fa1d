* =============================================================================
* cell.spice     Wire load with no floorplan row, for test_floorplan
* =============================================================================

.subckt floorplan_case a b vss
R1 a b 1k
cw_nowhere a vss 5f
.ends floorplan_case
