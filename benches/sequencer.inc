* sequencer in d_cosim, alone and with constant widths and kit buffers

* every pin at 1.8 V levels, each vector bit 0 first
.subckt cuastim_seq_core CLK RST_N TRIGGER C0 C1 C2 C3 C4
+ WCATH0 WCATH1 WCATH2 WCATH3 WCATH4 WCATH5 WCATH6 WCATH7
+ WGAP0 WGAP1 WGAP2 WGAP3 WGAP4 WGAP5 WGAP6 WGAP7
+ WANOD0 WANOD1 WANOD2 WANOD3 WANOD4 WANOD5 WANOD6 WANOD7
+ WSHORT0 WSHORT1 WSHORT2 WSHORT3 WSHORT4 WSHORT5 WSHORT6 WSHORT7
+ STANDBY_EN BALANCE_EN CF0 CF1 CF2 CF3 CF4
+ WFIX0 WFIX1 WFIX2 WFIX3 WFIX4 WFIX5 WFIX6 WFIX7 RES_HI RES_LO
+ VSS CATH ANOD SHORTC SHORTR D0 D1 D2 D3 D4 BUSY SLEEP SENSE STATUS_HI STATUS_LO

aclk [%vd(CLK VSS)] [clk_in] seq_clk
.model seq_clk adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
xlogic clk_in RST_N TRIGGER C0 C1 C2 C3 C4
+ WCATH0 WCATH1 WCATH2 WCATH3 WCATH4 WCATH5 WCATH6 WCATH7
+ WGAP0 WGAP1 WGAP2 WGAP3 WGAP4 WGAP5 WGAP6 WGAP7
+ WANOD0 WANOD1 WANOD2 WANOD3 WANOD4 WANOD5 WANOD6 WANOD7
+ WSHORT0 WSHORT1 WSHORT2 WSHORT3 WSHORT4 WSHORT5 WSHORT6 WSHORT7
+ STANDBY_EN BALANCE_EN CF0 CF1 CF2 CF3 CF4
+ WFIX0 WFIX1 WFIX2 WFIX3 WFIX4 WFIX5 WFIX6 WFIX7 RES_HI RES_LO
+ VSS CATH ANOD SHORTC SHORTR D0 D1 D2 D3 D4 BUSY SLEEP SENSE STATUS_HI STATUS_LO cuastim_seq_logic

.ends cuastim_seq_core


* the same with CLK a digital node, for a deck that clocks the sequencer
* with events; every other pin at 1.8 V levels
.subckt cuastim_seq_logic CLK RST_N TRIGGER C0 C1 C2 C3 C4
+ WCATH0 WCATH1 WCATH2 WCATH3 WCATH4 WCATH5 WCATH6 WCATH7
+ WGAP0 WGAP1 WGAP2 WGAP3 WGAP4 WGAP5 WGAP6 WGAP7
+ WANOD0 WANOD1 WANOD2 WANOD3 WANOD4 WANOD5 WANOD6 WANOD7
+ WSHORT0 WSHORT1 WSHORT2 WSHORT3 WSHORT4 WSHORT5 WSHORT6 WSHORT7
+ STANDBY_EN BALANCE_EN CF0 CF1 CF2 CF3 CF4
+ WFIX0 WFIX1 WFIX2 WFIX3 WFIX4 WFIX5 WFIX6 WFIX7 RES_HI RES_LO
+ VSS CATH ANOD SHORTC SHORTR D0 D1 D2 D3 D4 BUSY SLEEP SENSE STATUS_HI STATUS_LO

* spice names ignore case, so no internal node may reuse a port name

ain [%vd(RST_N VSS) %vd(TRIGGER VSS)
+ %vd(C4 VSS) %vd(C3 VSS) %vd(C2 VSS) %vd(C1 VSS) %vd(C0 VSS)
+ %vd(WCATH7 VSS) %vd(WCATH6 VSS) %vd(WCATH5 VSS) %vd(WCATH4 VSS) %vd(WCATH3 VSS) %vd(WCATH2 VSS) %vd(WCATH1 VSS) %vd(WCATH0 VSS)
+ %vd(WGAP7 VSS) %vd(WGAP6 VSS) %vd(WGAP5 VSS) %vd(WGAP4 VSS) %vd(WGAP3 VSS) %vd(WGAP2 VSS) %vd(WGAP1 VSS) %vd(WGAP0 VSS)
+ %vd(WANOD7 VSS) %vd(WANOD6 VSS) %vd(WANOD5 VSS) %vd(WANOD4 VSS) %vd(WANOD3 VSS) %vd(WANOD2 VSS) %vd(WANOD1 VSS) %vd(WANOD0 VSS)
+ %vd(WSHORT7 VSS) %vd(WSHORT6 VSS) %vd(WSHORT5 VSS) %vd(WSHORT4 VSS) %vd(WSHORT3 VSS) %vd(WSHORT2 VSS) %vd(WSHORT1 VSS) %vd(WSHORT0 VSS)
+ %vd(STANDBY_EN VSS) %vd(BALANCE_EN VSS)
+ %vd(CF4 VSS) %vd(CF3 VSS) %vd(CF2 VSS) %vd(CF1 VSS) %vd(CF0 VSS)
+ %vd(WFIX7 VSS) %vd(WFIX6 VSS) %vd(WFIX5 VSS) %vd(WFIX4 VSS) %vd(WFIX3 VSS) %vd(WFIX2 VSS) %vd(WFIX1 VSS) %vd(WFIX0 VSS)
+ %vd(RES_HI VSS) %vd(RES_LO VSS)
+ ]
+ [rst_n_in trigger_in code4_in code3_in code2_in code1_in code0_in
+ width_cath7 width_cath6 width_cath5 width_cath4 width_cath3 width_cath2 width_cath1 width_cath0
+ width_gap7 width_gap6 width_gap5 width_gap4 width_gap3 width_gap2 width_gap1 width_gap0
+ width_anod7 width_anod6 width_anod5 width_anod4 width_anod3 width_anod2 width_anod1 width_anod0
+ width_short7 width_short6 width_short5 width_short4 width_short3 width_short2 width_short1 width_short0
+ standby_en_in balance_en_in
+ code_fix4 code_fix3 code_fix2 code_fix1 code_fix0
+ width_fix7 width_fix6 width_fix5 width_fix4 width_fix3 width_fix2 width_fix1 width_fix0
+ res_hi_in res_lo_in
+ ] seq_pin
.model seq_pin adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* icarus sees no edge on a reset that is low from time zero and would leave
* every flop unknown, so rst_n is held high for the first nanosecond
vpower_on power_on_level 0 pwl(0 1 1n 1 1.01n 0)
apower_on [power_on_level] [power_on] seq_level
.model seq_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
areset [rst_n_in power_on] rst_n_rtl seq_or
.model seq_or d_or rise_delay=1p fall_delay=1p

* module port order, every vector msb first
aseq [CLK rst_n_rtl trigger_in code4_in code3_in code2_in code1_in code0_in
+ width_cath7 width_cath6 width_cath5 width_cath4 width_cath3 width_cath2 width_cath1 width_cath0
+ width_gap7 width_gap6 width_gap5 width_gap4 width_gap3 width_gap2 width_gap1 width_gap0
+ width_anod7 width_anod6 width_anod5 width_anod4 width_anod3 width_anod2 width_anod1 width_anod0
+ width_short7 width_short6 width_short5 width_short4 width_short3 width_short2 width_short1 width_short0
+ standby_en_in balance_en_in
+ code_fix4 code_fix3 code_fix2 code_fix1 code_fix0
+ width_fix7 width_fix6 width_fix5 width_fix4 width_fix3 width_fix2 width_fix1 width_fix0
+ res_hi_in res_lo_in
+ ]
+ [cath_out anod_out shortc_out shortr_out dac4_out dac3_out dac2_out dac1_out dac0_out busy_out
+ sleep_out sense_out status_hi_out status_lo_out]
+ seq_rtl
* ngspice lowercases this path, and a missing file is only a warning that
* leaves every output low, so the root must be lowercase and benches should
* check that SHORTC and SHORTR rise
.model seq_rtl d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/cuastim_sequencer.vvp"]

aout [cath_out anod_out shortc_out shortr_out dac4_out dac3_out dac2_out dac1_out dac0_out busy_out
+ sleep_out sense_out status_hi_out status_lo_out]
+ [%vd(CATH VSS) %vd(ANOD VSS) %vd(SHORTC VSS) %vd(SHORTR VSS) %vd(D4 VSS) %vd(D3 VSS)
+ %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(BUSY VSS) %vd(SLEEP VSS) %vd(SENSE VSS)
+ %vd(STATUS_HI VSS) %vd(STATUS_LO VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

.ends cuastim_seq_logic


.subckt cuastim_seq_drive CLK RST_N TRIGGER C0 C1 C2 C3 C4 STANDBY_EN BALANCE_EN RES_HI RES_LO
+ VDD18 VSS CATH ANOD SHORTC SHORTR D0 D1 D2 D3 D4 BUSY SLEEP SENSE STATUS_HI STATUS_LO
+ wcath=50 wgap=10 wanod=50 wshort=20 cfix=4 wfix=8

* widths and the correction's code as constant bits
vwidth_cath0 width_cath0 VSS {1.8*(floor(wcath/1) - 2*floor(wcath/2))}
vwidth_cath1 width_cath1 VSS {1.8*(floor(wcath/2) - 2*floor(wcath/4))}
vwidth_cath2 width_cath2 VSS {1.8*(floor(wcath/4) - 2*floor(wcath/8))}
vwidth_cath3 width_cath3 VSS {1.8*(floor(wcath/8) - 2*floor(wcath/16))}
vwidth_cath4 width_cath4 VSS {1.8*(floor(wcath/16) - 2*floor(wcath/32))}
vwidth_cath5 width_cath5 VSS {1.8*(floor(wcath/32) - 2*floor(wcath/64))}
vwidth_cath6 width_cath6 VSS {1.8*(floor(wcath/64) - 2*floor(wcath/128))}
vwidth_cath7 width_cath7 VSS {1.8*(floor(wcath/128) - 2*floor(wcath/256))}
vwidth_gap0 width_gap0 VSS {1.8*(floor(wgap/1) - 2*floor(wgap/2))}
vwidth_gap1 width_gap1 VSS {1.8*(floor(wgap/2) - 2*floor(wgap/4))}
vwidth_gap2 width_gap2 VSS {1.8*(floor(wgap/4) - 2*floor(wgap/8))}
vwidth_gap3 width_gap3 VSS {1.8*(floor(wgap/8) - 2*floor(wgap/16))}
vwidth_gap4 width_gap4 VSS {1.8*(floor(wgap/16) - 2*floor(wgap/32))}
vwidth_gap5 width_gap5 VSS {1.8*(floor(wgap/32) - 2*floor(wgap/64))}
vwidth_gap6 width_gap6 VSS {1.8*(floor(wgap/64) - 2*floor(wgap/128))}
vwidth_gap7 width_gap7 VSS {1.8*(floor(wgap/128) - 2*floor(wgap/256))}
vwidth_anod0 width_anod0 VSS {1.8*(floor(wanod/1) - 2*floor(wanod/2))}
vwidth_anod1 width_anod1 VSS {1.8*(floor(wanod/2) - 2*floor(wanod/4))}
vwidth_anod2 width_anod2 VSS {1.8*(floor(wanod/4) - 2*floor(wanod/8))}
vwidth_anod3 width_anod3 VSS {1.8*(floor(wanod/8) - 2*floor(wanod/16))}
vwidth_anod4 width_anod4 VSS {1.8*(floor(wanod/16) - 2*floor(wanod/32))}
vwidth_anod5 width_anod5 VSS {1.8*(floor(wanod/32) - 2*floor(wanod/64))}
vwidth_anod6 width_anod6 VSS {1.8*(floor(wanod/64) - 2*floor(wanod/128))}
vwidth_anod7 width_anod7 VSS {1.8*(floor(wanod/128) - 2*floor(wanod/256))}
vwidth_short0 width_short0 VSS {1.8*(floor(wshort/1) - 2*floor(wshort/2))}
vwidth_short1 width_short1 VSS {1.8*(floor(wshort/2) - 2*floor(wshort/4))}
vwidth_short2 width_short2 VSS {1.8*(floor(wshort/4) - 2*floor(wshort/8))}
vwidth_short3 width_short3 VSS {1.8*(floor(wshort/8) - 2*floor(wshort/16))}
vwidth_short4 width_short4 VSS {1.8*(floor(wshort/16) - 2*floor(wshort/32))}
vwidth_short5 width_short5 VSS {1.8*(floor(wshort/32) - 2*floor(wshort/64))}
vwidth_short6 width_short6 VSS {1.8*(floor(wshort/64) - 2*floor(wshort/128))}
vwidth_short7 width_short7 VSS {1.8*(floor(wshort/128) - 2*floor(wshort/256))}
vcode_fix0 code_fix0 VSS {1.8*(floor(cfix/1) - 2*floor(cfix/2))}
vcode_fix1 code_fix1 VSS {1.8*(floor(cfix/2) - 2*floor(cfix/4))}
vcode_fix2 code_fix2 VSS {1.8*(floor(cfix/4) - 2*floor(cfix/8))}
vcode_fix3 code_fix3 VSS {1.8*(floor(cfix/8) - 2*floor(cfix/16))}
vcode_fix4 code_fix4 VSS {1.8*(floor(cfix/16) - 2*floor(cfix/32))}
vwidth_fix0 width_fix0 VSS {1.8*(floor(wfix/1) - 2*floor(wfix/2))}
vwidth_fix1 width_fix1 VSS {1.8*(floor(wfix/2) - 2*floor(wfix/4))}
vwidth_fix2 width_fix2 VSS {1.8*(floor(wfix/4) - 2*floor(wfix/8))}
vwidth_fix3 width_fix3 VSS {1.8*(floor(wfix/8) - 2*floor(wfix/16))}
vwidth_fix4 width_fix4 VSS {1.8*(floor(wfix/16) - 2*floor(wfix/32))}
vwidth_fix5 width_fix5 VSS {1.8*(floor(wfix/32) - 2*floor(wfix/64))}
vwidth_fix6 width_fix6 VSS {1.8*(floor(wfix/64) - 2*floor(wfix/128))}
vwidth_fix7 width_fix7 VSS {1.8*(floor(wfix/128) - 2*floor(wfix/256))}

xcore CLK RST_N TRIGGER C0 C1 C2 C3 C4
+ width_cath0 width_cath1 width_cath2 width_cath3 width_cath4 width_cath5 width_cath6 width_cath7
+ width_gap0 width_gap1 width_gap2 width_gap3 width_gap4 width_gap5 width_gap6 width_gap7
+ width_anod0 width_anod1 width_anod2 width_anod3 width_anod4 width_anod5 width_anod6 width_anod7
+ width_short0 width_short1 width_short2 width_short3 width_short4 width_short5 width_short6 width_short7
+ STANDBY_EN BALANCE_EN code_fix0 code_fix1 code_fix2 code_fix3 code_fix4
+ width_fix0 width_fix1 width_fix2 width_fix3 width_fix4 width_fix5 width_fix6 width_fix7 RES_HI RES_LO
+ VSS cath_drive anod_drive shortc_drive shortr_drive dac0_drive dac1_drive dac2_drive dac3_drive dac4_drive
+ busy_drive sleep_drive sense_drive status_hi_drive status_lo_drive cuastim_seq_core

* output buffers
xbuf_cath cath_drive VSS VSS VDD18 VDD18 CATH sky130_fd_sc_hd__buf_2
xbuf_anod anod_drive VSS VSS VDD18 VDD18 ANOD sky130_fd_sc_hd__buf_2
xbuf_shortc shortc_drive VSS VSS VDD18 VDD18 SHORTC sky130_fd_sc_hd__buf_2
xbuf_shortr shortr_drive VSS VSS VDD18 VDD18 SHORTR sky130_fd_sc_hd__buf_2
xbuf_dac0 dac0_drive VSS VSS VDD18 VDD18 D0 sky130_fd_sc_hd__buf_2
xbuf_dac1 dac1_drive VSS VSS VDD18 VDD18 D1 sky130_fd_sc_hd__buf_2
xbuf_dac2 dac2_drive VSS VSS VDD18 VDD18 D2 sky130_fd_sc_hd__buf_2
xbuf_dac3 dac3_drive VSS VSS VDD18 VDD18 D3 sky130_fd_sc_hd__buf_2
xbuf_dac4 dac4_drive VSS VSS VDD18 VDD18 D4 sky130_fd_sc_hd__buf_2
xbuf_busy busy_drive VSS VSS VDD18 VDD18 BUSY sky130_fd_sc_hd__buf_2
xbuf_sleep sleep_drive VSS VSS VDD18 VDD18 SLEEP sky130_fd_sc_hd__buf_2
xbuf_sense sense_drive VSS VSS VDD18 VDD18 SENSE sky130_fd_sc_hd__buf_2
xbuf_status_hi status_hi_drive VSS VSS VDD18 VDD18 STATUS_HI sky130_fd_sc_hd__buf_2
xbuf_status_lo status_lo_drive VSS VSS VDD18 VDD18 STATUS_LO sky130_fd_sc_hd__buf_2

.ends cuastim_seq_drive
