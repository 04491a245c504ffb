# Magic extraction of the routed logic for LVS
gds read $env(FLOW_GDS)
load troughtrack_logic
select top cell

# Extract devices and connectivity alone, which LVS needs. Labels made
# unique keep two unjoined pieces of one net from joining by name.
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract unique
extract all
ext2spice lvs
ext2spice -o $env(FLOW_OUT)/layout.spice
quit -noprompt
