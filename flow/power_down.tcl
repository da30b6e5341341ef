# POWER-DOWN POWER OF THE ROUTED SEQUENCER
# The fast Liberty is characterised at -40 C, so its leakage is far below the
# 125 C figure of the power-down row. The pdcur bench simulates the same cells
# at 125 C.
read_liberty $::env(FAST_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
if { [llength $gates] != 1 } {
  error "expected one sg13g2_lgcp_1, found [llength $gates]"
}

# OpenSTA takes switching activity from clocks and inputs and ignores case
# analysis, so PD and the output of the closed clock gate are also given no
# activity. The 40 MHz clock still switches the gate's clock pin.
set_case_analysis 1 [get_ports pd]
set_power_activity -input_ports [get_ports pd] -activity 0 -duty 1
set_power_activity -pins [get_pins -of_objects $gates -filter "direction == output"] \
  -activity 0 -duty 0

report_power > $::env(POWER_REPORT)
