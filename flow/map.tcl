# Yosys mapping

yosys -import

foreach name {UGRAFIT_LIBERTY UGRAFIT_DESIGN UGRAFIT_TOP UGRAFIT_NETLIST UGRAFIT_BUFFER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "ERROR: environment variable $name is not set"
        exit 1
    }
}
set liberty $::env(UGRAFIT_LIBERTY)
set design $::env(UGRAFIT_DESIGN)
set top $::env(UGRAFIT_TOP)
set netlist $::env(UGRAFIT_NETLIST)
set buffer $::env(UGRAFIT_BUFFER)

# Read library and design
read_liberty -lib $liberty
read_verilog $design

# Synthesise
synth -flatten -top $top

# Check before mapping
# The mapped cells are black boxes to check, so a combinational loop is
# found here or not at all.
check -assert

# Map to the library
abc -liberty $liberty
opt_clean -purge

# Buffer direct connections
# A port wired straight to another port or to a constant would otherwise be
# written as an assign. UGRAFIT_BUFFER names a buffer of the library as
# "CELL IN OUT". A constant then lands on a buffer input, where the netlist
# check refuses it, because the library has no tie cells.
insbuf -buf {*}$buffer

# Report and check
stat -liberty $liberty
check -assert

# Write netlist
write_verilog -noattr -noexpr $netlist
