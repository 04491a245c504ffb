# Magic extraction of the routed logic for LVS
gds read $env(FLOW_GDS)
load troughtrack_logic
select top cell
extract all
ext2spice lvs
ext2spice -o $env(FLOW_OUT)/layout.spice
quit -noprompt
