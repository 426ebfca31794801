# Whole designs: the kit's library against ours

Written by `make designs` (`hapgem design`, hapgem/estimate/design_check.py): each design mapped by Yosys
onto the kit's shipped library at signoff-check, then OpenSTA on that same netlist with the kit's
library and with ours: clock 10 ns, activity 0.1 on every net, no parasitics.
