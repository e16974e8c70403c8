.subckt keyram_control_inv a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={{wp}*0.3u} ad={{wp}*0.3u} ps={2*({wp}+0.3u)} pd={2*({wp}+0.3u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={{wn}*0.3u} ad={{wn}*0.3u} ps={2*({wn}+0.3u)} pd={2*({wn}+0.3u)}
.ends keyram_control_inv

.subckt keyram_control_nand2 a b y vdd vss wn=0.8u wp=0.8u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={{wp}*0.3u} ad={{wp}*0.3u} ps={2*({wp}+0.3u)} pd={2*({wp}+0.3u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={{wp}*0.3u} ad={{wp}*0.3u} ps={2*({wp}+0.3u)} pd={2*({wp}+0.3u)}
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={{wn}*0.3u} ad={{wn}*0.3u} ps={2*({wn}+0.3u)} pd={2*({wn}+0.3u)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={{wn}*0.3u} ad={{wn}*0.3u} ps={2*({wn}+0.3u)} pd={2*({wn}+0.3u)}
.ends keyram_control_nand2

.subckt keyram_control_nor2 a b y vdd vss wn=0.5u wp=1.2u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={{wp}*0.3u} ad={{wp}*0.3u} ps={2*({wp}+0.3u)} pd={2*({wp}+0.3u)}
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u as={{wp}*0.3u} ad={{wp}*0.3u} ps={2*({wp}+0.3u)} pd={2*({wp}+0.3u)}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={{wn}*0.3u} ad={{wn}*0.3u} ps={2*({wn}+0.3u)} pd={2*({wn}+0.3u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={{wn}*0.3u} ad={{wn}*0.3u} ps={2*({wn}+0.3u)} pd={2*({wn}+0.3u)}
.ends keyram_control_nor2

* clocked inverter, drives only while on is high
.subckt keyram_control_tinv a y on on_b vdd vss
xp1 top a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xp2 y on_b top vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xn2 y on bottom vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xn1 bottom a vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
.ends keyram_control_tinv

.subckt keyram_control_pass a y on on_b vdd vss
xn y on a vss sg13_lv_nmos w=0.4u l=0.13u as={0.4u*0.3u} ad={0.4u*0.3u} ps={2*(0.4u+0.3u)} pd={2*(0.4u+0.3u)}
xp y on_b a vdd sg13_lv_pmos w=0.4u l=0.13u as={0.4u*0.3u} ad={0.4u*0.3u} ps={2*(0.4u+0.3u)} pd={2*(0.4u+0.3u)}
.ends keyram_control_pass

* transparent while clk_b is high, cleared while keep is low, minimum keeper
.subckt keyram_control_latch d clk_b clk_d keep q q_b vdd vss
xpass d store clk_b clk_d vdd vss keyram_control_pass
xhold q_b store clk_d clk_b vdd vss keyram_control_tinv
xstore store keep q_b vdd vss keyram_control_nand2 wn=0.6u wp=0.6u
xout q_b q vdd vss keyram_control_inv wn=0.5u wp=1u
.ends keyram_control_latch

* rising-edge flop with asynchronous clear
.subckt keyram_control_flop d clk_b clk_d clear clear_b q vdd vss
xmaster_pass d master clk_b clk_d vdd vss keyram_control_pass
xmaster_hold master_b master clk_d clk_b vdd vss keyram_control_tinv
xmaster master clear_b master_b vdd vss keyram_control_nand2 wn=0.6u wp=0.6u
xslave_pass master_b slave clk_d clk_b vdd vss keyram_control_pass
xslave_hold q slave clk_b clk_d vdd vss keyram_control_tinv
xslave slave clear q vdd vss keyram_control_nor2 wn=0.4u wp=0.8u
.ends keyram_control_flop

* input hold delay, about 0.2 ns
.subckt keyram_control_hold a y vdd vss
xslow_p slow a vdd vdd sg13_lv_pmos w=0.3u l=0.8u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xslow_n slow a vss vss sg13_lv_nmos w=0.15u l=0.8u as={0.15u*0.3u} ad={0.15u*0.3u} ps={2*(0.15u+0.3u)} pd={2*(0.15u+0.3u)}
xsharp_p y slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.3u} ad={0.6u*0.3u} ps={2*(0.6u+0.3u)} pd={2*(0.6u+0.3u)}
xsharp_n y slow vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
.ends keyram_control_hold

.subckt keyram_control VDD VSS CLK CS WE PWR_EN RDY_RAW CLEAR MARGIN_EN DONE CK PCBL PCBLB EQ_N WLEN RWL SAE WEN READY

* clock to the address and data latches, about 36 latch inputs
xck_b CLK ck_b VDD VSS keyram_control_inv wn=2u wp=4u
xck ck_b CK VDD VSS keyram_control_inv wn=6u wp=12u

* local clock, two latches and three flops
xclk_b CLK clk_b VDD VSS keyram_control_inv wn=0.5u wp=1u
xclk_d clk_b clk_d VDD VSS keyram_control_inv wn=0.5u wp=1u

* select and write latches, cleared while PWR_EN is low
* A slow stage ahead of each latch gives hold margin against the CLK pin.
xcs_hold CS cs_delayed VDD VSS keyram_control_hold
xwe_hold WE we_delayed VDD VSS keyram_control_hold

xcs cs_delayed clk_b clk_d PWR_EN cs_l cs_b VDD VSS keyram_control_latch
xwe we_delayed clk_b clk_d PWR_EN we_l we_b VDD VSS keyram_control_latch

* access phase
* The gate takes CLK itself, so ACT falls before a reopened latch can change cs_l.
xact_b CLK cs_l act_b VDD VSS keyram_control_nand2 wn=1.2u wp=1u

* internal access, five gate inputs
xact act_b act VDD VSS keyram_control_inv wn=0.8u wp=1.6u

* decoder enable, five gate inputs and wire
* A read closes the wordline one gate after the replica column is done, so that the bitlines
* swing little beyond the split. The replica only runs on reads, so a write keeps the wordline
* open for the whole high phase.
xwlen act_b DONE WLEN VDD VSS keyram_control_nor2 wn=1u wp=5u

* replica wordline, reads only, ten access gates
* It rises four gates ahead of a selected wordline, which covers the detector and the sense
* enable gates, so that the replica bitline alone sets the split.
xrwl act_b we_l RWL VDD VSS keyram_control_nor2 wn=0.5u wp=2u

* precharge and equalize hold-off, static inputs at minimum size
* Margining turns both precharge devices off; the margin block then drives both bitlines.
xhold_bl_b MARGIN_EN CLEAR hold_bl_b VDD VSS keyram_control_nor2 wn=0.3u wp=0.6u
xhold_blb_b MARGIN_EN CLEAR hold_blb_b VDD VSS keyram_control_nor2 wn=0.3u wp=0.6u
xhold_eq_b MARGIN_EN CLEAR hold_eq_b VDD VSS keyram_control_nor2 wn=0.3u wp=0.6u
xhold_bl hold_bl_b hold_bl VDD VSS keyram_control_inv wn=0.3u wp=0.6u
xhold_blb hold_blb_b hold_blb VDD VSS keyram_control_inv wn=0.3u wp=0.6u
xhold_eq hold_eq_b hold_eq VDD VSS keyram_control_inv wn=0.3u wp=0.6u

* drivers for 16 precharge gates and 20 fF wire
xpcbl_b act hold_bl pcbl_b VDD VSS keyram_control_nor2 wn=0.6u wp=1.6u
xpcblb_b act hold_blb pcblb_b VDD VSS keyram_control_nor2 wn=0.6u wp=1.6u
xeq_b act hold_eq eq_b VDD VSS keyram_control_nor2 wn=0.6u wp=1.6u
xpcbl pcbl_b PCBL VDD VSS keyram_control_inv wn=1.5u wp=4u
xpcblb pcblb_b PCBLB VDD VSS keyram_control_inv wn=1.5u wp=4u
xeq eq_b EQ_N VDD VSS keyram_control_inv wn=1.5u wp=4u

* write enable, 16 write drivers
xwen_b act we_l wen_b VDD VSS keyram_control_nand2 wn=0.8u wp=0.8u
xwen wen_b WEN VDD VSS keyram_control_inv wn=1u wp=2u

* sense enable from the replica column, 16 sense amplifiers, off as soon as ACT falls
* Four stages after the gate delay SAE until the split covers the sense pair's offset at every corner.
xsae_b act DONE sae_b VDD VSS keyram_control_nand2 wn=1u wp=0.8u
xsae_delay1 sae_b sae_delay1 VDD VSS keyram_control_inv wn=0.5u wp=1u
xsae_delay2 sae_delay1 sae_delay2 VDD VSS keyram_control_inv wn=0.5u wp=1u
xsae_delay3 sae_delay2 sae_delay3 VDD VSS keyram_control_inv wn=0.5u wp=1u
xsae_delay4 sae_delay3 sae_delay4 VDD VSS keyram_control_inv wn=1u wp=2u
xsae sae_delay4 SAE VDD VSS keyram_control_inv wn=3u wp=6u

* ready synchronizer, cleared while MARGIN_EN is high, PWR_EN is low or RDY_RAW is low
* The clear also sets a defined state at power-up, when RDY_RAW is still low.
xready_nand PWR_EN RDY_RAW ready_nand VDD VSS keyram_control_nand2 wn=0.4u wp=0.4u
xready_run MARGIN_EN ready_nand run VDD VSS keyram_control_nor2 wn=0.6u wp=1.2u
xready_clear run ready_clear VDD VSS keyram_control_inv wn=0.6u wp=1.2u

xready1 RDY_RAW clk_b clk_d ready_clear run ready1 VDD VSS keyram_control_flop
xready2 ready1 clk_b clk_d ready_clear run ready2 VDD VSS keyram_control_flop
xready3 ready2 clk_b clk_d ready_clear run ready3 VDD VSS keyram_control_flop

* output buffer
xready_b ready3 ready_b VDD VSS keyram_control_inv wn=0.3u wp=0.6u
xready ready_b READY VDD VSS keyram_control_inv wn=0.6u wp=1.2u

.ends keyram_control
