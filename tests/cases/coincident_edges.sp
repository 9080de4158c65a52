* arc_delay: a timed edge into sg13g2_sdfbbp_1, every output into the same load
* Written by overdrive-audit audit from decks/arc_delay.sp: input power of RESET_B falling of sg13g2_sdfbbp_1 at
* ff_1p32V_m40C, in the state where RESET_B and SET_B fall together at 11.3258221 ns
.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.temp -40
.option method=gear reltol=1e-4 trtol=0.15 noinit
.param vdd=1.32

vdd_supply VDD 0 'vdd'
vss_supply VSS 0 0

v_clk CLK 0 pwl(0 0 6.79549326e-09 0 6.82649326e-09 1.32)
v_d D 0 pwl(0 0 4.53032884e-09 0 4.56132884e-09 1.32 9.06065768e-09 1.32 9.09165768e-09 0)
v_reset_b RESET_B 0 pwl(0 0 2.26516442e-09 0 2.29616442e-09 1.32 1.13258221e-08 1.32 1.13568221e-08 0 1.35909865e-08 0 1.36219865e-08 1.32 1.58561509e-08 1.32 1.58871509e-08 0)
v_scd SCD 0 pwl(0 0)
v_sce SCE 0 pwl(0 0)
v_set_b SET_B 0 pwl(0 1.32 1.13258221e-08 1.32 1.13568221e-08 0)

xdut Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS sg13g2_sdfbbp_1

c_q Q 0 1e-15
c_q_n Q_N 0 1e-15

.end
