* ============================================================================
* vector_adder.spice    sign-select vector adder, 2 x 5 bits
* ============================================================================

* ----------------------------------------------------------------------------
* Bit steering logic
* ----------------------------------------------------------------------------

.subckt vector_adder_steer vdd vss weight sign sign_b vbn tail_pos tail_neg tail_dummy params: n=1

* weight inverters
XWN  weight_b        weight          vss        vss sg13_lv_nmos w=0.5u     l=0.13u ng=1     ; minimum logic, 2:1 P to N
XWP  weight_b        weight          vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1
XWBN weight_buffered weight_b        vss        vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XWBP weight_buffered weight_b        vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1

* positive select
XPN1 pos_b           weight          pos_mid    vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XPN2 pos_mid         sign_b          vss        vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XPP1 pos_b           weight          vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1
XPP2 pos_b           sign_b          vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1
XPIN pos             pos_b           vss        vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XPIP pos             pos_b           vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1

* negative select
XNN1 neg_b           weight          neg_mid    vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XNN2 neg_mid         sign            vss        vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XNP1 neg_b           weight          vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1
XNP2 neg_b           sign            vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1
XNIN neg             neg_b           vss        vss sg13_lv_nmos w=0.5u     l=0.13u ng=1
XNIP neg             neg_b           vdd        vdd sg13_lv_pmos w=1u       l=0.13u ng=1

* tail gate switches
* Each tail gate is either passed vbn or clamped to vss. The switches carry
* no DC current and scale with the tail they drive, so every bit settles
* alike after a state change.
XPSN vbn             pos             tail_pos   vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}   ; passes vbn, 0.52 V at ss
XPSP vbn             pos_b           tail_pos   vdd sg13_lv_pmos w={1u*n}   l=0.13u ng={n}   ; passes vbn where it is high
XPSC tail_pos        pos_b           vss        vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}
XNSN vbn             neg             tail_neg   vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}
XNSP vbn             neg_b           tail_neg   vdd sg13_lv_pmos w={1u*n}   l=0.13u ng={n}
XNSC tail_neg        neg_b           vss        vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}
XDSN vbn             weight_b        tail_dummy vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}
XDSP vbn             weight_buffered tail_dummy vdd sg13_lv_pmos w={1u*n}   l=0.13u ng={n}
XDSC tail_dummy      weight_buffered vss        vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}

.ends vector_adder_steer

* ----------------------------------------------------------------------------
* Bit cell, weight n = 2^k
* ----------------------------------------------------------------------------

.subckt vector_adder_cell vss gate_p gate_n out_p out_n tail_pos tail_neg tail_dummy params: n=1

* positive pair
XPA out_n        gate_p     source_pos   vss sg13_lv_nmos w={0.36u*n} l=0.26u ng={2*n}   ; 70 uA/um, most gm for the port capacitance within ss headroom
XPB out_p        gate_n     source_pos   vss sg13_lv_nmos w={0.36u*n} l=0.26u ng={2*n}

* negative pair, outputs crossed
XNA out_p        gate_p     source_neg   vss sg13_lv_nmos w={0.36u*n} l=0.26u ng={2*n}
XNB out_n        gate_n     source_neg   vss sg13_lv_nmos w={0.36u*n} l=0.26u ng={2*n}

* dummy pair
* The dummy is split into two half-width pairs with tied drains, one on each
* output, so that the load current and the output common mode do not depend
* on the state. The gate load is that of one full pair.
XDA out_p        gate_p     source_dummy vss sg13_lv_nmos w={0.18u*n} l=0.26u ng={n}     ; half width, same density
XDB out_p        gate_n     source_dummy vss sg13_lv_nmos w={0.18u*n} l=0.26u ng={n}
XDC out_n        gate_p     source_dummy vss sg13_lv_nmos w={0.18u*n} l=0.26u ng={n}
XDD out_n        gate_n     source_dummy vss sg13_lv_nmos w={0.18u*n} l=0.26u ng={n}

* tails, 48 uA a unit at tt
XTP source_pos   tail_pos   vss          vss sg13_lv_nmos w={8u*n}    l=0.26u ng={4*n}   ; 6 uA/um, vdsat 0.13 V at ss, small gate load on vbn
XTN source_neg   tail_neg   vss          vss sg13_lv_nmos w={8u*n}    l=0.26u ng={4*n}
XTD source_dummy tail_dummy vss          vss sg13_lv_nmos w={8u*n}    l=0.26u ng={4*n}

.ends vector_adder_cell

* ----------------------------------------------------------------------------
* One axis
* ----------------------------------------------------------------------------

.subckt vector_adder_axis vdd vss in_p in_n out_p out_n sign weight0 weight1 weight2 weight3 weight4 bias vbn

* coupling and gate bias
XCP  in_p          gate_p         cap_cmim     w=14u  l=14u          ; 300 fF, about 50 fF a side at the port with the gate load
XCN  in_n          gate_n         cap_cmim     w=14u  l=14u
XRP  gate_p        bias   vss     rppd         w=0.5u l=40u          ; 21 kOhm, far above the gate reactance at 2 GHz
XRN  gate_n        bias   vss     rppd         w=0.5u l=40u

* sign inverters
XSN  sign_b        sign   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP  sign_b        sign   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XSBN sign_buffered sign_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSBP sign_buffered sign_b vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* steering
XS0 vdd vss weight0 sign_buffered sign_b vbn tail_pos0 tail_neg0 tail_dummy0 vector_adder_steer n=1
XS1 vdd vss weight1 sign_buffered sign_b vbn tail_pos1 tail_neg1 tail_dummy1 vector_adder_steer n=2
XS2 vdd vss weight2 sign_buffered sign_b vbn tail_pos2 tail_neg2 tail_dummy2 vector_adder_steer n=4
XS3 vdd vss weight3 sign_buffered sign_b vbn tail_pos3 tail_neg3 tail_dummy3 vector_adder_steer n=8
XS4 vdd vss weight4 sign_buffered sign_b vbn tail_pos4 tail_neg4 tail_dummy4 vector_adder_steer n=16

* bit cells
XB0 vss gate_p gate_n out_p out_n tail_pos0 tail_neg0 tail_dummy0 vector_adder_cell n=1
XB1 vss gate_p gate_n out_p out_n tail_pos1 tail_neg1 tail_dummy1 vector_adder_cell n=2
XB2 vss gate_p gate_n out_p out_n tail_pos2 tail_neg2 tail_dummy2 vector_adder_cell n=4
XB3 vss gate_p gate_n out_p out_n tail_pos3 tail_neg3 tail_dummy3 vector_adder_cell n=8
XB4 vss gate_p gate_n out_p out_n tail_pos4 tail_neg4 tail_dummy4 vector_adder_cell n=16

.ends vector_adder_axis

* ----------------------------------------------------------------------------
* Vector adder
* ----------------------------------------------------------------------------

.subckt vector_adder vdd vss i_p i_n q_p q_n out_p out_n sign_i sign_q
+ weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+ weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 ib

* tail reference
XREF ib             ib            vss            vss sg13_lv_nmos w=3.55u l=0.26u ng=2    ; trimmed for 3.1 mA at tt, the tails run at lower vds

* PMOS mirror
XRM  mirror         ib            vss            vss sg13_lv_nmos w=4u    l=0.26u ng=2    ; half a tail unit
XRD  mirror         mirror        vdd            vdd sg13_lv_pmos w=32u   l=0.5u  ng=16   ; 0.8 uA/um for low vdsat
XRR  target         mirror        vdd            vdd sg13_lv_pmos w=32u   l=0.5u  ng=16
XRA  amplifier_tail mirror        vdd            vdd sg13_lv_pmos w=16u   l=0.5u  ng=8    ; half current for the amplifier tail
XRT  target         vss           vss                rppd         w=0.5u  l=11.5u         ; 0.2 V tail drain target

* stack replica, 1/62 of one output side
XRL  vdd            replica_drain vss                rppd         w=0.5u  l=43.5u         ; 62 times the load
XRP  replica_drain  bias          replica        vss sg13_lv_nmos w=0.36u l=0.26u ng=2    ; one bit 0 pair device
XRS  replica        ib            vss            vss sg13_lv_nmos w=4u    l=0.26u ng=2    ; half a tail unit

* error amplifier
* The pair gate bias sits within 0.1 V of vdd at ss, too close for a PMOS
* source. It is pulled up by a resistor instead and a shunt device, driven
* from the replica, holds the replica tail drain at the target.
XEA  sense          replica       amplifier_tail vdd sg13_lv_pmos w=4u    l=0.5u  ng=2    ; PMOS inputs work at the 0.2 V target
XEB  control        target        amplifier_tail vdd sg13_lv_pmos w=4u    l=0.5u  ng=2
XLA  sense          sense         vss            vss sg13_lv_nmos w=2u    l=0.5u  ng=1
XLB  control        sense         vss            vss sg13_lv_nmos w=2u    l=0.5u  ng=1
XCC  control        vss                              cap_cmim     w=13u   l=13u           ; 250 fF, dominant pole of the bias loop

* pair gate bias
XRU  vdd            bias          vss                rppd         w=1u    l=22u           ; 6 kOhm, 10 uA or more of shunt current at ss
XSH  bias           control       vss            vss sg13_lv_nmos w=4u    l=0.5u  ng=2
XCG  bias           vss                              cap_cmim     w=14u   l=14u

* loads
XLP  vdd            out_p         vss                rppd         w=4u    l=5.25u         ; 360 Ohm, the largest the ss headroom allows
XLN  vdd            out_n         vss                rppd         w=4u    l=5.25u

* axes
XI vdd vss i_p i_n out_p out_n sign_i weight_i0 weight_i1 weight_i2 weight_i3 weight_i4 bias ib vector_adder_axis
XQ vdd vss q_p q_n out_p out_n sign_q weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 bias ib vector_adder_axis

.ends vector_adder
