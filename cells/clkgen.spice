.subckt clkgen_inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ; small logic load
xp y a vdd vdd sg13_hv_pmos w=1u l=0.4u ; twice n for symmetry
.ends clkgen_inv

* four times the logic inverter, for the long lines (d0, rst_b) and the drivers' inputs, which
* their neighbours' edges would push past the rails
.subckt clkgen_inv4 a y vdd vss
xn y a vss vss sg13_hv_nmos w=2u l=0.45u
xp y a vdd vdd sg13_hv_pmos w=4u l=0.4u
.ends clkgen_inv4

.subckt clkgen_nand2 a b y vdd vss
xna y a mid vss sg13_hv_nmos w=1u l=0.45u ; doubled for the stack
xnb mid b vss vss sg13_hv_nmos w=1u l=0.45u ; doubled for the stack
xpa y a vdd vdd sg13_hv_pmos w=1u l=0.4u ; as the inverter
xpb y b vdd vdd sg13_hv_pmos w=1u l=0.4u ; as the inverter
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss
xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ; as the inverter
xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ; as the inverter
xpa mid a vdd vdd sg13_hv_pmos w=2u l=0.4u ; doubled for the stack
xpb y b mid vdd sg13_hv_pmos w=2u l=0.4u ; doubled for the stack
.ends clkgen_nor2

* y = not((a or b) and c)
.subckt clkgen_oai21 a b c y vdd vss
xna y a mid vss sg13_hv_nmos w=1u l=0.45u ; doubled for the stack
xnb y b mid vss sg13_hv_nmos w=1u l=0.45u ; doubled for the stack
xnc mid c vss vss sg13_hv_nmos w=1u l=0.45u ; doubled for the stack
xpa top a vdd vdd sg13_hv_pmos w=2u l=0.4u ; doubled for the stack
xpb y b top vdd sg13_hv_pmos w=2u l=0.4u ; doubled for the stack
xpc y c vdd vdd sg13_hv_pmos w=1u l=0.4u ; as the inverter
.ends clkgen_oai21

.subckt clkgen_tgate a y gn gp vdd vss
xn a gn y vss sg13_hv_nmos w=0.5u l=0.45u ; latch path, small
xp a gp y vdd sg13_hv_pmos w=1u l=0.4u ; latch path, small
.ends clkgen_tgate

* slow stage, y = not a. an rc delay from a transmission gate, its gates on the rails, into mos
* capacitors and the gate of a wide inverter. there is no positive feedback around s: a keeper's
* snap there stopped ngspice on too small a time step. the capacitors, with the switch's channel
* shortened to keep the delay, hold s within about 60 mV of its rail against its neighbours' edges
.subckt clkgen_delay a y vdd vss
xn a vdd s vss sg13_hv_nmos w=0.3u l=0.5u ; sets the delay with the capacitors
xp a vss s vdd sg13_hv_pmos w=0.6u l=0.4u ; matched to n
xcn vss s vss vss sg13_hv_nmos w=2u l=4u ; capacitor, holds s near vss
xcp vdd s vdd vdd sg13_hv_pmos w=2u l=4u ; capacitor, holds s near vdd
xin y s vss vss sg13_hv_nmos w=1.5u l=0.45u ; wide, so that y moves fast off a slow s
xip y s vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2
.ends clkgen_delay

* the first tap's stage, twice as slow for the az to s gap
.subckt clkgen_delay1 a y vdd vss
xn a vdd s vss sg13_hv_nmos w=0.3u l=1u ; twice the other taps' channel
xp a vss s vdd sg13_hv_pmos w=0.3u l=0.4u ; matched to n
xcn vss s vss vss sg13_hv_nmos w=2u l=4u ; as in the other taps
xcp vdd s vdd vdd sg13_hv_pmos w=2u l=4u ; as in the other taps
xin y s vss vss sg13_hv_nmos w=1.5u l=0.45u ; as in the other taps
xip y s vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2
.ends clkgen_delay1

* the phase gates of phi_az and phi_s, twice the logic nand, so that l_az and l_s hold against the
* driver lines beside them
.subckt clkgen_pnand2 a b y vdd vss
xna y a mid vss sg13_hv_nmos w=2u l=0.45u
xnb mid b vss vss sg13_hv_nmos w=2u l=0.45u
xpa y a vdd vdd sg13_hv_pmos w=2u l=0.4u
xpb y b vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends clkgen_pnand2

* non-inverting tap, forced high by reset. a rising edge rises on s1 and falls on s2, a falling
* one the other way, so both edges get the same delay
.subckt clkgen_tap a rst_b y vdd vss
xs1 a k1 vdd vss clkgen_delay
xs2 k1 k2 vdd vss clkgen_delay
xi k2 k3 vdd vss clkgen_inv
xg k3 rst_b y vdd vss clkgen_nand2
.ends clkgen_tap

.subckt clkgen_tap1 a rst_b y vdd vss
xs1 a k1 vdd vss clkgen_delay1
xs2 k1 k2 vdd vss clkgen_delay1
xi k2 k3 vdd vss clkgen_inv
xg k3 rst_b y vdd vss clkgen_nand2
.ends clkgen_tap1

* output pair from one node, the always-on pass gate stands in for the
* inverter delay of the other branch so that both edges line up
.subckt clkgen_split a y yb vdd vss
xpre a pa vdd vss clkgen_inv4
xpn a vdd pb vss sg13_hv_nmos w=2u l=0.45u ; matches the inverter delay
xpp a vss pb vdd sg13_hv_pmos w=4u l=0.4u ; matches the inverter delay
xnya y pa vss vss sg13_hv_nmos w=1.5u l=0.45u ; 2 ns edge at ss_hot
xpya y pa vdd vdd sg13_hv_pmos w=4u l=0.4u ; 2 ns edge at ss_hot
xnyb yb pb vss vss sg13_hv_nmos w=1.5u l=0.45u ; 2 ns edge at ss_hot
xpyb yb pb vdd vdd sg13_hv_pmos w=4u l=0.4u ; 2 ns edge at ss_hot
.ends clkgen_split

.subckt clkgen clk2x rst_n phi_az phi_az_b phi_s phi_s_b phi_t phi_t_b phi_h phi_h_b
+ phi_r phi_r_b phi_d phi_d_b phi_c phi_c_b vdd vss

* input buffers
xick clk2x ck_b vdd vss clkgen_inv
xick2 ck_b ck vdd vss clkgen_inv
xirst rst_n rst vdd vss clkgen_inv
xirst2 rst rst_b vdd vss clkgen_inv4

* toggle flip-flop, master transparent while ck is low
* reset also clears the master, so that a release while ck is high leaves t
* high until the next rising edge
xtm1 tq m1 ck_b ck vdd vss clkgen_tgate
xm2 m1 rst m2 vdd vss clkgen_nor2
xmf m2 mf vdd vss clkgen_inv
xtm2 mf m1 ck ck_b vdd vss clkgen_tgate
xts1 m2 s1 ck ck_b vdd vss clkgen_tgate
xs2 s1 rst_b t vdd vss clkgen_nand2
xsf t tq vdd vss clkgen_inv
xts2 tq s1 ck_b ck vdd vss clkgen_tgate

* delay taps
xd0a t t_b vdd vss clkgen_inv
xd0 t_b d0 vdd vss clkgen_inv4
xd1 d0 rst_b d1 vdd vss clkgen_tap1
xd2 d1 rst_b d2 vdd vss clkgen_tap
xd3 d2 rst_b d3 vdd vss clkgen_tap
xd4 d3 rst_b d4 vdd vss clkgen_tap

* phase logic, the later input of each nand at its output
xlaz d4 d0 l_az vdd vss clkgen_pnand2
xls d3 d1 l_s vdd vss clkgen_pnand2
xlt d2 l_t vdd vss clkgen_inv
xlh d0 d3 l_h vdd vss clkgen_nor2
xlr d0 d3 rst_b l_r vdd vss clkgen_oai21
xld d2 rst_b l_d vdd vss clkgen_nand2
xlc d2 rst_b l_c vdd vss clkgen_nand2

* output drivers
xoaz l_az phi_az_b phi_az vdd vss clkgen_split
xos l_s phi_s_b phi_s vdd vss clkgen_split
xot l_t phi_t_b phi_t vdd vss clkgen_split
xoh l_h phi_h phi_h_b vdd vss clkgen_split
xor l_r phi_r phi_r_b vdd vss clkgen_split
xod l_d phi_d phi_d_b vdd vss clkgen_split
xoc l_c phi_c_b phi_c vdd vss clkgen_split

.ends clkgen
