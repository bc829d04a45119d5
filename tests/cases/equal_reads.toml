# ------------------------------------------------------------------------------
# equal_reads.toml : recorded run, two equal reads on one pad
# ------------------------------------------------------------------------------

name = "equal_reads"
kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "a recorded testbench run of the channel schematic, not a sign-off"

# ==============================================================================
# Corner
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

# ==============================================================================
# Cells and testbench
# ==============================================================================

[library]
cells     = ["esd_pad", "mux4", "drive", "bias", "chargeamp", "dac", "comparator", "phase", "dbuf"]
schematic = "blocks/{cell}.spice"

[[bench]]
name = "equal_reads"
deck = "tests/cases/equal_reads.sp"
