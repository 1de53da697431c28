set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
