* ============================================================================
* sequencer_run.inc   Hands the macro pins to the sequencer
* ============================================================================

alter rs4   = 1e12
alter rs3   = 1e12
alter rs2   = 1e12
alter rs1   = 1e12
alter rs0   = 1e12
alter rspre = 1e12
alter rsmid = 1e12
alter rscal = 1e12
