* hespix model: the pixel alone at the channel's levels, its sense node driven
* The deck that includes it sets the .params col_op, sn_op and pd_op from the channel.

vcol COL 0 dc {col_op} ac 0
vsn SN 0 dc {sn_op} ac 1
vpd PD 0 dc {pd_op} ac 0
vrstg RST 0 dc -0.2 ac 0
vtx TX 0 dc -1.75 ac 0
vsel SEL 0 dc {vdd33} ac 0
vvrst VRST 0 dc 0.36 ac 0
xpix COL SN PD RST TX SEL VRST 0 pixel

.options gmin=1e-15

* Each pin in turn is moved while the sense node is held, and the charge that the sense node takes is what it
* shares with that pin, as the sense node sees it: the kit's intrinsic capacitances are not reciprocal, so
* driving the sense node and reading the pin's current would give another figure. What is left of the sense
* node's own capacitance goes to ground.
.control
op
ac lin 1 30k 30k
let sense_total_f = -imag(i(vsn))/(2*pi*30e3)
set sense_total_f = "$&sense_total_f"
alter @vsn[acmag] = 0

alter @vcol[acmag] = 1
ac lin 1 30k 30k
let to_col_f = imag(i(vsn))/(2*pi*30e3)
set to_col_f = "$&to_col_f"
alter @vcol[acmag] = 0

alter @vrstg[acmag] = 1
ac lin 1 30k 30k
let to_rst_f = imag(i(vsn))/(2*pi*30e3)
set to_rst_f = "$&to_rst_f"
alter @vrstg[acmag] = 0

alter @vtx[acmag] = 1
ac lin 1 30k 30k
let to_tx_f = imag(i(vsn))/(2*pi*30e3)
set to_tx_f = "$&to_tx_f"
alter @vtx[acmag] = 0

alter @vpd[acmag] = 1
ac lin 1 30k 30k
let to_pd_f = imag(i(vsn))/(2*pi*30e3)
set to_pd_f = "$&to_pd_f"
alter @vpd[acmag] = 0

alter @vsel[acmag] = 1
ac lin 1 30k 30k
let to_sel_f = imag(i(vsn))/(2*pi*30e3)
set to_sel_f = "$&to_sel_f"
alter @vsel[acmag] = 0

alter @vvrst[acmag] = 1
ac lin 1 30k 30k
let to_vrst_f = imag(i(vsn))/(2*pi*30e3)
set to_vrst_f = "$&to_vrst_f"

let to_ground_f = $sense_total_f - $to_col_f - $to_rst_f - $to_tx_f - $to_pd_f - $to_sel_f - to_vrst_f
echo sense_total_f = $sense_total_f
echo to_col_f = $to_col_f
echo to_rst_f = $to_rst_f
echo to_tx_f = $to_tx_f
echo to_pd_f = $to_pd_f
echo to_sel_f = $to_sel_f
echo to_vrst_f = $&to_vrst_f
echo to_ground_f = $&to_ground_f
.endc
