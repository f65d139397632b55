* ============================================================================
* vector_adder.spice    sign-select vector adder, 2 x 5 bits
* ============================================================================

* ----------------------------------------------------------------------------
* Bit, weight n = 2^k
* ----------------------------------------------------------------------------

.subckt vector_adder_bit vdd vss gate_p gate_n out_p out_n weight sign sign_b vbn
+ params: n=1 drive=1 weak=1 weak_length=0.5u

* select decode
* Every select line rises fast and falls slowly, so that a bit closes its new
* switch before it opens the old one. A tail left open even briefly pulls its
* drain down and kicks vbn through its gate-drain capacitance, and the 25 uA
* reference needs several nanoseconds to recover from that.
XWN  weight_b     weight       vss          vss sg13_lv_nmos w={0.5u*drive}  l=0.13u         ng={drive}   ; feeds the NOR inputs only
XWP  weight_b     weight       vdd          vdd sg13_lv_pmos w={1u*drive}    l=0.13u         ng={drive}
XDN  select_dummy weight       vss          vss sg13_lv_nmos w={0.15u*weak}  l={weak_length} ng={weak}    ; weak, slow fall
XDP  select_dummy weight       vdd          vdd sg13_lv_pmos w={1u*n}        l=0.13u         ng={n}       ; fast rise
XPU1 pos_mid      weight_b     vdd          vdd sg13_lv_pmos w={1u*n}        l=0.13u         ng={n}
XPU2 select_pos   sign         pos_mid      vdd sg13_lv_pmos w={1u*n}        l=0.13u         ng={n}
XPD1 select_pos   weight_b     vss          vss sg13_lv_nmos w={0.15u*weak}  l={weak_length} ng={weak}
XPD2 select_pos   sign         vss          vss sg13_lv_nmos w={0.15u*weak}  l={weak_length} ng={weak}
XNU1 neg_mid      weight_b     vdd          vdd sg13_lv_pmos w={1u*n}        l=0.13u         ng={n}
XNU2 select_neg   sign_b       neg_mid      vdd sg13_lv_pmos w={1u*n}        l=0.13u         ng={n}
XND1 select_neg   weight_b     vss          vss sg13_lv_nmos w={0.15u*weak}  l={weak_length} ng={weak}
XND2 select_neg   sign_b       vss          vss sg13_lv_nmos w={0.15u*weak}  l={weak_length} ng={weak}

* positive pair
XPA  out_n        gate_p       source_pos   vss sg13_lv_nmos w={0.36u*n}     l=0.26u         ng={2*n}     ; 70 uA/um, most gm for the port capacitance within ss headroom
XPB  out_p        gate_n       source_pos   vss sg13_lv_nmos w={0.36u*n}     l=0.26u         ng={2*n}

* negative pair, outputs crossed
XNA  out_p        gate_p       source_neg   vss sg13_lv_nmos w={0.36u*n}     l=0.26u         ng={2*n}
XNB  out_n        gate_n       source_neg   vss sg13_lv_nmos w={0.36u*n}     l=0.26u         ng={2*n}

* dummy pair
* The dummy is split into two half-width pairs with tied drains, one on each
* output, so that the load current and the output common mode do not depend
* on the state. The gate load is that of one full pair.
XDA  out_p        gate_p       source_dummy vss sg13_lv_nmos w={0.18u*n}     l=0.26u         ng={n}       ; half width, same density
XDB  out_p        gate_n       source_dummy vss sg13_lv_nmos w={0.18u*n}     l=0.26u         ng={n}
XDC  out_n        gate_p       source_dummy vss sg13_lv_nmos w={0.18u*n}     l=0.26u         ng={n}
XDD  out_n        gate_n       source_dummy vss sg13_lv_nmos w={0.18u*n}     l=0.26u         ng={n}

* tail switches
XSP  source_pos   select_pos   tail         vss sg13_lv_nmos w={2u*n}        l=0.13u         ng={2*n}     ; 17 mV at ss, little charge on the pair source
XSN  source_neg   select_neg   tail         vss sg13_lv_nmos w={2u*n}        l=0.13u         ng={2*n}
XSD  source_dummy select_dummy tail         vss sg13_lv_nmos w={2u*n}        l=0.13u         ng={2*n}

* source pull-ups
* The sources of the two open pairs are held at vdd. Left floating, they creep
* up to the output level over tens of nanoseconds, and while they do the open
* pairs load the outputs and drag the gate bias.
XUP  source_pos   select_pos   vdd          vdd sg13_lv_pmos w={0.15u*weak}  l={weak_length} ng={weak}    ; weak, limits the current through a switch still closing
XUN  source_neg   select_neg   vdd          vdd sg13_lv_pmos w={0.15u*weak}  l={weak_length} ng={weak}
XUD  source_dummy select_dummy vdd          vdd sg13_lv_pmos w={0.15u*weak}  l={weak_length} ng={weak}

* tail, 35 uA a unit at tt
* The tail gate stays on vbn in every state. Switched tail gates share their
* charge with vbn, which the 25 uA reference recharges only over tens of
* nanoseconds.
XT   tail         vbn          vss          vss sg13_lv_nmos w={8u*n}        l=0.26u         ng={4*n}     ; 4.4 uA/um, vdsat 0.11 V at ss

.ends vector_adder_bit

* ----------------------------------------------------------------------------
* One axis
* ----------------------------------------------------------------------------

.subckt vector_adder_axis vdd vss in_p in_n out_p out_n sign weight0 weight1 weight2 weight3 weight4 bias vbn

* coupling and gate bias
XCP  in_p         gate_p       cap_cmim     w=14u  l=14u              ; 300 fF, about 50 fF a side at the port with the gate load
XCN  in_n         gate_n       cap_cmim     w=14u  l=14u
XRP  gate_p       bias   vss   rppd         w=0.5u l=40u              ; 21 kOhm, far above the gate reactance at 2 GHz
XRN  gate_n       bias   vss   rppd         w=0.5u l=40u

* sign inverter
XIN  sign_b       sign         vss          vss sg13_lv_nmos w=2u           l=0.13u ng=2    ; five NOR inputs
XIP  sign_b       sign         vdd          vdd sg13_lv_pmos w=4u           l=0.13u ng=2

* bits
* The weak devices get one 0.15 um finger for every two units, and bit 0 a
* longer one, so that every bit switches at the same pace.
XB0 vdd vss gate_p gate_n out_p out_n weight0 sign sign_b vbn vector_adder_bit n=1  drive=1 weak=1 weak_length=1u
XB1 vdd vss gate_p gate_n out_p out_n weight1 sign sign_b vbn vector_adder_bit n=2  drive=1 weak=1
XB2 vdd vss gate_p gate_n out_p out_n weight2 sign sign_b vbn vector_adder_bit n=4  drive=2 weak=2
XB3 vdd vss gate_p gate_n out_p out_n weight3 sign sign_b vbn vector_adder_bit n=8  drive=4 weak=4
XB4 vdd vss gate_p gate_n out_p out_n weight4 sign sign_b vbn vector_adder_bit n=16 drive=8 weak=8

.ends vector_adder_axis

* ----------------------------------------------------------------------------
* Vector adder
* ----------------------------------------------------------------------------

.subckt vector_adder vdd vss i_p i_n q_p q_n out_p out_n sign_i sign_q
+ weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+ weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 ib

* tail reference
* The reference works at the tail drain voltage under a cascode, and its
* drain is the target of the bias loop. The target then follows the tail
* saturation voltage over the corners, and every tail copies the reference
* without an error from its drain voltage.
XREF reference      ib            vss            vss sg13_lv_nmos w=6u    l=0.26u ng=3    ; 2 um fingers as in the tails, 3/4 of a unit
XRC  ib             cascode       reference      vss sg13_lv_nmos w=8u    l=0.26u ng=2    ; wide, low overdrive
XCD  cascode        cascode       vss            vss sg13_lv_nmos w=0.5u  l=0.26u ng=1    ; same length as XRC, so the threshold cancels

* PMOS mirror
XRM  mirror         ib            vss            vss sg13_lv_nmos w=4u    l=0.26u ng=2    ; half a tail unit
XRD  mirror         mirror        vdd            vdd sg13_lv_pmos w=32u   l=0.5u  ng=16   ; 0.8 uA/um for low vdsat
XRR  cascode        mirror        vdd            vdd sg13_lv_pmos w=22u   l=0.5u  ng=11   ; sets the target near 60 mV above the tail vdsat at ss
XRA  amplifier_tail mirror        vdd            vdd sg13_lv_pmos w=16u   l=0.5u  ng=8    ; half current for the amplifier tail

* stack replica, 1/62 of one output side
XRL  vdd            replica_drain vss                rppd         w=0.5u  l=45.1u         ; 62 times the load
XRP  replica_drain  bias          replica_switch vss sg13_lv_nmos w=0.36u l=0.26u ng=2    ; one bit 0 pair device
XRW  replica_switch vdd           replica        vss sg13_lv_nmos w=1u    l=0.13u ng=1    ; half a unit tail switch
XRS  replica        ib            vss            vss sg13_lv_nmos w=4u    l=0.26u ng=2    ; half a tail unit

* error amplifier
* The pair gate bias comes within 0.2 V of vdd at ss, too close for a PMOS
* source. It is pulled up by a resistor instead and a shunt device, driven
* from the replica, holds the replica tail drain at the reference drain.
XEA  sense          replica       amplifier_tail vdd sg13_lv_pmos w=4u    l=0.5u  ng=2    ; PMOS inputs work at the tail drain level
XEB  control        reference     amplifier_tail vdd sg13_lv_pmos w=4u    l=0.5u  ng=2
XLA  sense          sense         vss            vss sg13_lv_nmos w=2u    l=0.5u  ng=1
XLB  control        sense         vss            vss sg13_lv_nmos w=2u    l=0.5u  ng=1
XCC  control        vss                              cap_cmim     w=13u   l=13u           ; 250 fF, dominant pole of the bias loop

* pair gate bias
XRU  vdd            bias          vss                rppd         w=1u    l=22u           ; 6 kOhm, 10 uA or more of shunt current at ss
XSH  bias           control       vss            vss sg13_lv_nmos w=4u    l=0.5u  ng=2
XCG  bias           vss                              cap_cmim     w=14u   l=14u

* loads
* The load drop is kept low enough for the pairs to stay saturated at ff_hot.
* Where they leave saturation, the gate bias exceeds the output level by a
* threshold and the open pairs conduct from their pulled-up sources into the
* outputs, whose conductance then cuts the gain by several dB.
XLP  vdd            out_p         vss                rppd         w=4u    l=5.52u         ; 376 Ohm
XLN  vdd            out_n         vss                rppd         w=4u    l=5.52u

* axes
XI vdd vss i_p i_n out_p out_n sign_i weight_i0 weight_i1 weight_i2 weight_i3 weight_i4 bias ib vector_adder_axis
XQ vdd vss q_p q_n out_p out_n sign_q weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 bias ib vector_adder_axis

.ends vector_adder
