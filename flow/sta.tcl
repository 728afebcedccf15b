# OpenSTA timing of one flavour and corner

# Read the design
foreach library $::env(UGRAFIT_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(UGRAFIT_NETLIST)
link_design $::env(UGRAFIT_TOP)
read_sdc $::env(UGRAFIT_SDC)
set out $::env(UGRAFIT_OUT)
set top $::env(UGRAFIT_TOP)

# Write the delay file and the path reports
write_sdf -divider / -no_timestamp -digits 4 $out/$top.sdf
report_checks -path_delay max -group_path_count 200 -endpoint_path_count 200 -fields {slew cap input_pins} -digits 4 > $out/${top}_setup.rpt
report_checks -path_delay min -group_path_count 200 -endpoint_path_count 200 -fields {slew cap input_pins} -digits 4 > $out/${top}_hold.rpt

# Write the upper range, the lookups and the arc delays of every instance
report_check_types -max_slew -max_capacitance -violators -digits 4 > $out/range.rpt
proc report_arcs {file command} {
    sta::redirect_file_begin $file
    foreach cell [get_cells *] {
        foreach from [get_pins -of_objects $cell -filter "direction == input"] {
            foreach to [get_pins -of_objects $cell -filter "direction == output"] {
                puts "=== [get_full_name $from] [get_full_name $to]"
                $command -from $from -to $to -digits 4
            }
        }
    }
    sta::redirect_file_end
}
report_arcs $out/dcalc.rpt report_dcalc
report_arcs $out/edges.rpt report_edges
puts "sta: wrote $out/$top.sdf and its reports"
