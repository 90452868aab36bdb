* sequencer in d_cosim driving the channel model and BALEN

.include sequencer.inc

* the deck loads the model (pre_osdi build/model/cuastim_channel.osdi) and
* gives its card, .model cuastim_seq_channel cuastim_channel with any
* parameters that differ from the design values
.subckt cuastim_seq_model CLK RST_N TRIGGER C0 C1 C2 C3 C4
+ WCATH0 WCATH1 WCATH2 WCATH3 WCATH4 WCATH5 WCATH6 WCATH7
+ WGAP0 WGAP1 WGAP2 WGAP3 WGAP4 WGAP5 WGAP6 WGAP7
+ WANOD0 WANOD1 WANOD2 WANOD3 WANOD4 WANOD5 WANOD6 WANOD7
+ WSHORT0 WSHORT1 WSHORT2 WSHORT3 WSHORT4 WSHORT5 WSHORT6 WSHORT7
+ STANDBY_EN BALANCE_EN CF0 CF1 CF2 CF3 CF4
+ WFIX0 WFIX1 WFIX2 WFIX3 WFIX4 WFIX5 WFIX6 WFIX7
+ VDDH VINT CH REF VSS CATH ANOD SHORTC SHORTR D0 D1 D2 D3 D4 BUSY SLEEP
+ SENSE STATUS_HI STATUS_LO HI LO
+ ron=400

xseq CLK RST_N TRIGGER C0 C1 C2 C3 C4
+ WCATH0 WCATH1 WCATH2 WCATH3 WCATH4 WCATH5 WCATH6 WCATH7
+ WGAP0 WGAP1 WGAP2 WGAP3 WGAP4 WGAP5 WGAP6 WGAP7
+ WANOD0 WANOD1 WANOD2 WANOD3 WANOD4 WANOD5 WANOD6 WANOD7
+ WSHORT0 WSHORT1 WSHORT2 WSHORT3 WSHORT4 WSHORT5 WSHORT6 WSHORT7
+ STANDBY_EN BALANCE_EN CF0 CF1 CF2 CF3 CF4
+ WFIX0 WFIX1 WFIX2 WFIX3 WFIX4 WFIX5 WFIX6 WFIX7 HI LO
+ VSS CATH ANOD SHORTC SHORTR D0 D1 D2 D3 D4 BUSY SLEEP SENSE STATUS_HI STATUS_LO cuastim_seq_core

* the model's own current at CH and REF, apart from BALEN's
vpin_ch ch_pin CH 0
vpin_ref ref_pin REF 0
ndut VDDH VINT ch_pin ref_pin D0 D1 D2 D3 D4 CATH ANOD SLEEP SENSE HI LO VSS cuastim_seq_channel

* BALEN
sbc CH VSS SHORTC VSS seq_balen
sbr REF VSS SHORTR VSS seq_balen
.model seq_balen sw vt=0.9 vh=0.1 ron={ron} roff=1e12

.ends cuastim_seq_model
