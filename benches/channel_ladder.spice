* Three coupled 5 mm interposer wires, 25 RLGC sections of 0.2 mm
.subckt channel_ladder near_a near_m near_b far_a far_m far_b gnd params: far_m_bump=96f

* ONE 0.2 MM SECTION
* The skin branch holds the internal inductance (20% of the total) with its
* corner near 5 GHz, and the dielectric branch takes 3% of the ground
* capacitance with its corner near 1 GHz. Both are small at 500 MHz, as
* expected for a 1 um thick wire in oxide.
.subckt channel_section a_in m_in b_in a_out m_out b_out gnd params: rsec=31
Xa a_in a_out gnd channel_wire rsec={rsec}
Xm m_in m_out gnd channel_wire rsec={rsec}
Xb b_in b_out gnd channel_wire rsec={rsec}
Cam a_out m_out 2f $ 0.01 pF/mm to each neighbour
Cmb m_out b_out 2f

.subckt channel_wire in out gnd params: rsec=31
Rdc in n1 {rsec*(1+0.00393*(temper-25))} $ copper's temperature coefficient
Rskin n1 n2 0.5
Lskin n1 n2 16p
Lext n2 out 64p $ with Lskin 0.4 nH/mm
Cg out gnd 34.9f $ with the dielectric branch 0.18 pF/mm
Rdiel out n3 145k
Cdiel n3 gnd 1.1f
.ends channel_wire

.ends channel_section

* WIRE
* 155 ohm/mm at 25 C
.param rsection={155*0.2}
Xs1 near_a near_m near_b a1 m1 b1 gnd channel_section rsec={rsection}
Xs2 a1 m1 b1 a2 m2 b2 gnd channel_section rsec={rsection}
Xs3 a2 m2 b2 a3 m3 b3 gnd channel_section rsec={rsection}
Xs4 a3 m3 b3 a4 m4 b4 gnd channel_section rsec={rsection}
Xs5 a4 m4 b4 a5 m5 b5 gnd channel_section rsec={rsection}
Xs6 a5 m5 b5 a6 m6 b6 gnd channel_section rsec={rsection}
Xs7 a6 m6 b6 a7 m7 b7 gnd channel_section rsec={rsection}
Xs8 a7 m7 b7 a8 m8 b8 gnd channel_section rsec={rsection}
Xs9 a8 m8 b8 a9 m9 b9 gnd channel_section rsec={rsection}
Xs10 a9 m9 b9 a10 m10 b10 gnd channel_section rsec={rsection}
Xs11 a10 m10 b10 a11 m11 b11 gnd channel_section rsec={rsection}
Xs12 a11 m11 b11 a12 m12 b12 gnd channel_section rsec={rsection}
Xs13 a12 m12 b12 a13 m13 b13 gnd channel_section rsec={rsection}
Xs14 a13 m13 b13 a14 m14 b14 gnd channel_section rsec={rsection}
Xs15 a14 m14 b14 a15 m15 b15 gnd channel_section rsec={rsection}
Xs16 a15 m15 b15 a16 m16 b16 gnd channel_section rsec={rsection}
Xs17 a16 m16 b16 a17 m17 b17 gnd channel_section rsec={rsection}
Xs18 a17 m17 b17 a18 m18 b18 gnd channel_section rsec={rsection}
Xs19 a18 m18 b18 a19 m19 b19 gnd channel_section rsec={rsection}
Xs20 a19 m19 b19 a20 m20 b20 gnd channel_section rsec={rsection}
Xs21 a20 m20 b20 a21 m21 b21 gnd channel_section rsec={rsection}
Xs22 a21 m21 b21 a22 m22 b22 gnd channel_section rsec={rsection}
Xs23 a22 m22 b22 a23 m23 b23 gnd channel_section rsec={rsection}
Xs24 a23 m23 b23 a24 m24 b24 gnd channel_section rsec={rsection}
Xs25 a24 m24 b24 far_a far_m far_b gnd channel_section rsec={rsection}

* MICROBUMPS
* 150 fF at each end less the 54 fF that pad_esd shows at VDD/2, typical
Cbump_near_a near_a gnd 96f
Cbump_near_m near_m gnd 96f
Cbump_near_b near_b gnd 96f
Cbump_far_a far_a gnd 96f
Cbump_far_m far_m gnd {far_m_bump}
Cbump_far_b far_b gnd 96f

.ends channel_ladder
