# ============================================================================
# corner.tcl          routed logic timed at one corner
# ============================================================================

read_liberty $::env(COLUMN_LIBERTY)
read_db      $::env(COLUMN_ODB)

# ----------------------------------------------------------------------------
# Parasitics of this corner
# ----------------------------------------------------------------------------
# The flow's own SPEF is extracted once with nominal rules, so each corner is
# extracted again with the kit's rules of its own (max at slow, min at fast).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(COLUMN_RCX)
write_spef $::env(COLUMN_SPEF)
read_spef  $::env(COLUMN_SPEF)

set ::clock_tree_built 1
source $::env(COLUMN_SDC)

# ----------------------------------------------------------------------------
# Constraint check
# ----------------------------------------------------------------------------
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ----------------------------------------------------------------------------
# Electrical checks
# ----------------------------------------------------------------------------
# sta::max_fanout_violation_count crashes this build of OpenROAD, so the
# violators are counted from the report instead.
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
puts "electrical end"

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------
check_antennas

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
set logic_cells 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[string match *__decap_* [$master getName]]} continue
    if {[string match *__fill_* [$master getName]]} continue
    incr logic_cells
}
puts "logic cells $logic_cells"
report_design_area

# ----------------------------------------------------------------------------
# Power over a conversion
# ----------------------------------------------------------------------------
# The activities follow one conversion of 1024 clocks. The count bus is a
# binary count, cmp_s1 trips once, the controls hold still, and the gated
# clocks pulse three times (sequence_clk) and once (code_clk). Everything
# else is propagated from these.
if {[info exists ::env(COLUMN_POWER)] && $::env(COLUMN_POWER)} {
    set conversion_clocks 1024.0

    set_power_activity -input -activity 0 -duty 0
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
    for {set bit 0} {$bit < 10} {incr bit} {
        set_power_activity -input_ports [get_ports "count\[$bit\]"] \
            -activity [expr {pow(2, -$bit)}] -duty 0.5
    }
    set_power_activity -input_ports [get_ports cmp_s1] -activity [expr {2 / $conversion_clocks}] -duty 0.5
    set_power_activity -pins [get_pins sequence_gate.latch_gate/GCLK] \
        -activity [expr {6 / $conversion_clocks}] -duty [expr {1.5 / $conversion_clocks}]
    set_power_activity -pins [get_pins code_gate.latch_gate/GCLK] \
        -activity [expr {2 / $conversion_clocks}] -duty [expr {0.5 / $conversion_clocks}]

    report_power -digits 4
}
