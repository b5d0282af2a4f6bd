# pleat-drive xschem set-up: the IHP SG13G2 kit's rc, then this folder's cells.
# Netlist a cell (from the project's root):
#   xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist xschem/CELL.sch
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [pwd]/build/netlist
set top_is_subckt 1
