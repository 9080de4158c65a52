* case 4: sg13_lv_nmos gate capacitance against L, W 1 um, VGS 0.8 V, VDS 0.6 V, mos_tt 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vd d 0 0.6
vs s 0 0
vb b 0 0

vg1 g1 0 dc 0.8 ac 1
vg2 g2 0 dc 0.8 ac 1
vg3 g3 0 dc 0.8 ac 1
vg4 g4 0 dc 0.8 ac 1
vg5 g5 0 dc 0.8 ac 1
vg6 g6 0 dc 0.8 ac 1
vg7 g7 0 dc 0.8 ac 1

xl1 d g1 s b sg13_lv_nmos w=1u l=1u ng=1
xl2 d g2 s b sg13_lv_nmos w=1u l=2u ng=1
xl3 d g3 s b sg13_lv_nmos w=1u l=5u ng=1
xl4 d g4 s b sg13_lv_nmos w=1u l=10u ng=1
xl5 d g5 s b sg13_lv_nmos w=1u l=1.414214u ng=1
xl6 d g6 s b sg13_lv_nmos w=1u l=3.162278u ng=1
xl7 d g7 s b sg13_lv_nmos w=1u l=7.071068u ng=1

.control
option numdgt=7
op
let ctot1 = @n.xl1.nsg13_lv_nmos[cgg] + @n.xl1.nsg13_lv_nmos[cgsol] + @n.xl1.nsg13_lv_nmos[cgdol]
echo "OP k=1 cgg=$&@n.xl1.nsg13_lv_nmos[cgg] cgsol=$&@n.xl1.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl1.nsg13_lv_nmos[cgdol] ctot=$&ctot1"
let ctot2 = @n.xl2.nsg13_lv_nmos[cgg] + @n.xl2.nsg13_lv_nmos[cgsol] + @n.xl2.nsg13_lv_nmos[cgdol]
echo "OP k=2 cgg=$&@n.xl2.nsg13_lv_nmos[cgg] cgsol=$&@n.xl2.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl2.nsg13_lv_nmos[cgdol] ctot=$&ctot2"
let ctot3 = @n.xl3.nsg13_lv_nmos[cgg] + @n.xl3.nsg13_lv_nmos[cgsol] + @n.xl3.nsg13_lv_nmos[cgdol]
echo "OP k=3 cgg=$&@n.xl3.nsg13_lv_nmos[cgg] cgsol=$&@n.xl3.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl3.nsg13_lv_nmos[cgdol] ctot=$&ctot3"
let ctot4 = @n.xl4.nsg13_lv_nmos[cgg] + @n.xl4.nsg13_lv_nmos[cgsol] + @n.xl4.nsg13_lv_nmos[cgdol]
echo "OP k=4 cgg=$&@n.xl4.nsg13_lv_nmos[cgg] cgsol=$&@n.xl4.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl4.nsg13_lv_nmos[cgdol] ctot=$&ctot4"
let ctot5 = @n.xl5.nsg13_lv_nmos[cgg] + @n.xl5.nsg13_lv_nmos[cgsol] + @n.xl5.nsg13_lv_nmos[cgdol]
echo "OP k=5 cgg=$&@n.xl5.nsg13_lv_nmos[cgg] cgsol=$&@n.xl5.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl5.nsg13_lv_nmos[cgdol] ctot=$&ctot5"
let ctot6 = @n.xl6.nsg13_lv_nmos[cgg] + @n.xl6.nsg13_lv_nmos[cgsol] + @n.xl6.nsg13_lv_nmos[cgdol]
echo "OP k=6 cgg=$&@n.xl6.nsg13_lv_nmos[cgg] cgsol=$&@n.xl6.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl6.nsg13_lv_nmos[cgdol] ctot=$&ctot6"
let ctot7 = @n.xl7.nsg13_lv_nmos[cgg] + @n.xl7.nsg13_lv_nmos[cgsol] + @n.xl7.nsg13_lv_nmos[cgdol]
echo "OP k=7 cgg=$&@n.xl7.nsg13_lv_nmos[cgg] cgsol=$&@n.xl7.nsg13_lv_nmos[cgsol] cgdol=$&@n.xl7.nsg13_lv_nmos[cgdol] ctot=$&ctot7"
ac lin 1 1meg 1meg
let cac1 = -imag(vg1#branch)/(2*pi*1e6)
echo "AC k=1 cac=$&cac1"
let cac2 = -imag(vg2#branch)/(2*pi*1e6)
echo "AC k=2 cac=$&cac2"
let cac3 = -imag(vg3#branch)/(2*pi*1e6)
echo "AC k=3 cac=$&cac3"
let cac4 = -imag(vg4#branch)/(2*pi*1e6)
echo "AC k=4 cac=$&cac4"
let cac5 = -imag(vg5#branch)/(2*pi*1e6)
echo "AC k=5 cac=$&cac5"
let cac6 = -imag(vg6#branch)/(2*pi*1e6)
echo "AC k=6 cac=$&cac6"
let cac7 = -imag(vg7#branch)/(2*pi*1e6)
echo "AC k=7 cac=$&cac7"
.endc
.end
