* cuastim_core
.subckt cuastim_core VINT VDDH IDAC CH REF IFEED FB TAIL CATH CATHB ANOD ANODB SHORT VSS
XBRIDGE VINT VDDH IDAC CH REF IFEED CATH CATHB ANOD ANODB SHORT VSS cuastim_hbridge
XMIRROR IFEED FB TAIL VSS cuastim_error_mirror
.ends
