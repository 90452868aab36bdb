* cuastim_core
.subckt cuastim_core VINT VDDH IDAC CH REF IFEED FB TAIL CATH CATHB ANOD ANODB SHORTC SHORTR VSS
XBRIDGE VINT VDDH IDAC CH REF IFEED CATH CATHB ANOD ANODB SHORTC SHORTR VSS cuastim_hbridge
XMIRROR IFEED FB TAIL VSS cuastim_error_mirror
.ends
