* Castor-GMC hd3 blocks record: code in use and block admittances
* ============================================================================
* hd3_blocks_probe.sp   Operating point and admittances of every block
* ============================================================================

.include header.spice
.include cells.spice
.include netlist/castor_gm.spice
.include netlist/castor_cmfb.spice
.include circuit.inc
.include benches/static_controls.inc

vin    vin  0   dc 0 ac 1

.control
set noaskquit
.include benches/find_code.inc
.include probe_control.inc
.endc
.end
