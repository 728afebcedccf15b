# OpenSTA read-back of one delay file

foreach library $::env(UGRAFIT_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(UGRAFIT_NETLIST)
link_design $::env(UGRAFIT_TOP)
read_sdc $::env(UGRAFIT_SDC)
read_sdf $::env(UGRAFIT_SDF)
set out $::env(UGRAFIT_OUT)

# Report what the file annotated
sta::redirect_file_begin $out/annotated.rpt
report_annotated_delay -cell -report_unannotated
sta::redirect_file_end
sta::redirect_file_begin $out/readback_edges.rpt
foreach cell [get_cells *] {
    foreach from [get_pins -of_objects $cell -filter "direction == input"] {
        foreach to [get_pins -of_objects $cell -filter "direction == output"] {
            puts "=== [get_full_name $from] [get_full_name $to]"
            report_edges -from $from -to $to -digits 4
        }
    }
}
sta::redirect_file_end
puts "sta: read back $::env(UGRAFIT_SDF)"
