* cuastim_channel
.subckt cuastim_channel VDDH VDD18 VSS VREF IREF CH REF VINT D0 D1 D2 D3 D4 CATH ANOD SHORTC SHORTR SLEEP SENSE HI LO
XDAC IREF NBIAS IDAC D0 D1 D2 D3 D4 SHORTR SLEEP SLEEPHB VINT VSS cuastim_dac
XSHIFTC CATH CATHV CATHVB VDD18 VINT VSS cuastim_level_shifter
XSHIFTA ANOD ANODV ANODVB VDD18 VINT VSS cuastim_level_shifter
XSHIFTS SLEEP SLEEPH SLEEPHB VDD18 VDDH VSS cuastim_level_shifter
XCORE VINT VDDH IDAC CH REF IFEED FB TAIL CATHV CATHVB ANODV ANODVB SHORTC SHORTR VSS cuastim_core
XREG VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS cuastim_regulator
XRES CH SENSE HI LO NBIAS VDDH VDD18 VSS cuastim_residual
.ends
