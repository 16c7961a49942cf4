* lovat flash TDC, 40 steps, zero at 20 passed stages
*
* q_k is the QN of the flop on line node k, and the line inverts at every stage, so
* passed_k = q_k xor (k odd). For even k, q_k = 1 once the div_clk rising edge has
* passed stage k when the delayed ref edge samples; for odd k, q_k = 0. The word has a
* one-deep bubble at its edge, so the logic must count the passed bits.
*
* Even taps fall and odd taps rise at the flop D pins, and the kit flop takes the two at
* different times. The even flops have their own half of the clock buffer, slowed by a trim
* load until the even taps sample four line steps later than the odd ones. The two sets then
* interleave and the count moves one code a step instead of two.
.subckt lovat_tdc ref div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 vdd vss

* div_clk clock buffer
* A copy of the ref clock buffer, half for half. The even half drives the line and the odd half
* only its dummy, so both clocks see the same input load and the same delay.
Ndivevenan divmid_even div_clk vss vss nmos_lvt l=20n nfin=2 $ half of the ref pin load
Ndivevenap divmid_even div_clk vdd vdd pmos_lvt l=20n nfin=2 $ half of the ref pin load
Ndivtrimn vss divmid_even vss vss nmos_lvt l=20n nfin=5 $ copy of the even clock trim
Ndivtrimp vdd divmid_even vdd vdd pmos_lvt l=20n nfin=5 $ copy of the even clock trim
Cdivtrim divmid_even vss {0.3f*cfac}
Ndivevenbn divbuf_even divmid_even vss vss nmos_lvt l=20n nfin=4 nf=2 $ drives 20 clock pins
Ndivevenbp divbuf_even divmid_even vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ drives 20 clock pins
Ndivevendn clkdummy_even divbuf_even vss vss nmos_lvt l=20n nfin=2 nf=32 $ 20 clock pins less the line input, checked by buffer_mismatch_ps
Ndivevendp clkdummy_even divbuf_even vdd vdd pmos_lvt l=20n nfin=2 nf=32 $ 20 clock pins less the line input, checked by buffer_mismatch_ps
Ndivoddan divmid_odd div_clk vss vss nmos_lvt l=20n nfin=2 $ half of the ref pin load
Ndivoddap divmid_odd div_clk vdd vdd pmos_lvt l=20n nfin=2 $ half of the ref pin load
Ndivoddbn divbuf_odd divmid_odd vss vss nmos_lvt l=20n nfin=4 nf=2 $ drives 20 clock pins
Ndivoddbp divbuf_odd divmid_odd vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ drives 20 clock pins
Ndivodddn clkdummy_odd divbuf_odd vss vss nmos_lvt l=20n nfin=2 nf=38 $ 20 clock pins, as the even dummy plus the line input
Ndivodddp clkdummy_odd divbuf_odd vdd vdd pmos_lvt l=20n nfin=2 nf=38 $ 20 clock pins, as the even dummy plus the line input

* delay line
* Each node carries an 8-fin gate as a trim load, which centres the step between its
* limits of 8 ps at ss with doubled wire loads and 3.75 ps at ff. Gate load grows less from
* ff to ss than wire load, so the 6-fin stages and their trim keep the wire a small share.
Nline0n line0 divbuf_even vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline0p line0 divbuf_even vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline0t vss line0 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline1n line1 line0 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline1p line1 line0 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline1t vss line1 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline2n line2 line1 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline2p line2 line1 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline2t vss line2 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline3n line3 line2 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline3p line3 line2 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline3t vss line3 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline4n line4 line3 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline4p line4 line3 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline4t vss line4 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline5n line5 line4 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline5p line5 line4 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline5t vss line5 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline6n line6 line5 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline6p line6 line5 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline6t vss line6 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline7n line7 line6 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline7p line7 line6 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline7t vss line7 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline8n line8 line7 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline8p line8 line7 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline8t vss line8 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline9n line9 line8 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline9p line9 line8 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline9t vss line9 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline10n line10 line9 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline10p line10 line9 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline10t vss line10 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline11n line11 line10 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline11p line11 line10 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline11t vss line11 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline12n line12 line11 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline12p line12 line11 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline12t vss line12 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline13n line13 line12 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline13p line13 line12 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline13t vss line13 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline14n line14 line13 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline14p line14 line13 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline14t vss line14 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline15n line15 line14 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline15p line15 line14 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline15t vss line15 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline16n line16 line15 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline16p line16 line15 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline16t vss line16 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline17n line17 line16 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline17p line17 line16 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline17t vss line17 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline18n line18 line17 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline18p line18 line17 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline18t vss line18 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline19n line19 line18 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline19p line19 line18 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline19t vss line19 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline20n line20 line19 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline20p line20 line19 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline20t vss line20 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline21n line21 line20 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline21p line21 line20 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline21t vss line21 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline22n line22 line21 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline22p line22 line21 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline22t vss line22 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline23n line23 line22 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline23p line23 line22 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline23t vss line23 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline24n line24 line23 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline24p line24 line23 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline24t vss line24 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline25n line25 line24 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline25p line25 line24 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline25t vss line25 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline26n line26 line25 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline26p line26 line25 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline26t vss line26 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline27n line27 line26 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline27p line27 line26 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline27t vss line27 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline28n line28 line27 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline28p line28 line27 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline28t vss line28 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline29n line29 line28 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline29p line29 line28 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline29t vss line29 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline30n line30 line29 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline30p line30 line29 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline30t vss line30 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline31n line31 line30 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline31p line31 line30 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline31t vss line31 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline32n line32 line31 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline32p line32 line31 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline32t vss line32 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline33n line33 line32 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline33p line33 line32 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline33t vss line33 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline34n line34 line33 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline34p line34 line33 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline34t vss line34 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline35n line35 line34 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline35p line35 line34 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline35t vss line35 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline36n line36 line35 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline36p line36 line35 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline36t vss line36 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline37n line37 line36 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline37p line37 line36 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline37t vss line37 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline38n line38 line37 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline38p line38 line37 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline38t vss line38 vss vss nmos_lvt l=20n nfin=8 $ step trim
Nline39n line39 line38 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nline39p line39 line38 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nline39t vss line39 vss vss nmos_lvt l=20n nfin=8 $ step trim
* end stage, so the last tap sees a line load
Nendn lineend line39 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nendp lineend line39 vdd vdd pmos_lvt l=20n nfin=6 $ line stage

* reference delay
* Copies of the line stage. Every node carries the same trim gate and a kit INVx1 input in place
* of the flop D input (3 fins each side, as in the flop), so a reference stage has the delay of a
* line stage.
Nref1n refdelay1 ref vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref1p refdelay1 ref vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref1t vss refdelay1 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload1 vss vdd refdelay1 refload1 INVx1_ASAP7_75t_L
Nref2n refdelay2 refdelay1 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref2p refdelay2 refdelay1 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref2t vss refdelay2 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload2 vss vdd refdelay2 refload2 INVx1_ASAP7_75t_L
Nref3n refdelay3 refdelay2 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref3p refdelay3 refdelay2 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref3t vss refdelay3 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload3 vss vdd refdelay3 refload3 INVx1_ASAP7_75t_L
Nref4n refdelay4 refdelay3 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref4p refdelay4 refdelay3 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref4t vss refdelay4 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload4 vss vdd refdelay4 refload4 INVx1_ASAP7_75t_L
Nref5n refdelay5 refdelay4 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref5p refdelay5 refdelay4 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref5t vss refdelay5 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload5 vss vdd refdelay5 refload5 INVx1_ASAP7_75t_L
Nref6n refdelay6 refdelay5 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref6p refdelay6 refdelay5 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref6t vss refdelay6 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload6 vss vdd refdelay6 refload6 INVx1_ASAP7_75t_L
Nref7n refdelay7 refdelay6 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref7p refdelay7 refdelay6 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref7t vss refdelay7 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload7 vss vdd refdelay7 refload7 INVx1_ASAP7_75t_L
Nref8n refdelay8 refdelay7 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref8p refdelay8 refdelay7 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref8t vss refdelay8 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload8 vss vdd refdelay8 refload8 INVx1_ASAP7_75t_L
Nref9n refdelay9 refdelay8 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref9p refdelay9 refdelay8 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref9t vss refdelay9 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload9 vss vdd refdelay9 refload9 INVx1_ASAP7_75t_L
Nref10n refdelay10 refdelay9 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref10p refdelay10 refdelay9 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref10t vss refdelay10 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload10 vss vdd refdelay10 refload10 INVx1_ASAP7_75t_L
Nref11n refdelay11 refdelay10 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref11p refdelay11 refdelay10 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref11t vss refdelay11 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload11 vss vdd refdelay11 refload11 INVx1_ASAP7_75t_L
Nref12n refdelay12 refdelay11 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref12p refdelay12 refdelay11 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref12t vss refdelay12 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload12 vss vdd refdelay12 refload12 INVx1_ASAP7_75t_L
Nref13n refdelay13 refdelay12 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref13p refdelay13 refdelay12 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref13t vss refdelay13 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload13 vss vdd refdelay13 refload13 INVx1_ASAP7_75t_L
Nref14n refdelay14 refdelay13 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref14p refdelay14 refdelay13 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref14t vss refdelay14 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload14 vss vdd refdelay14 refload14 INVx1_ASAP7_75t_L
Nref15n refdelay15 refdelay14 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref15p refdelay15 refdelay14 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref15t vss refdelay15 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload15 vss vdd refdelay15 refload15 INVx1_ASAP7_75t_L
Nref16n refdelay16 refdelay15 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref16p refdelay16 refdelay15 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref16t vss refdelay16 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload16 vss vdd refdelay16 refload16 INVx1_ASAP7_75t_L
Nref17n refdelay17 refdelay16 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref17p refdelay17 refdelay16 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref17t vss refdelay17 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload17 vss vdd refdelay17 refload17 INVx1_ASAP7_75t_L
Nref18n refdelay18 refdelay17 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref18p refdelay18 refdelay17 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref18t vss refdelay18 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload18 vss vdd refdelay18 refload18 INVx1_ASAP7_75t_L
Nref19n refdelay19 refdelay18 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref19p refdelay19 refdelay18 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref19t vss refdelay19 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload19 vss vdd refdelay19 refload19 INVx1_ASAP7_75t_L
Nref20n refdelay20 refdelay19 vss vss nmos_lvt l=20n nfin=6 $ line stage
Nref20p refdelay20 refdelay19 vdd vdd pmos_lvt l=20n nfin=6 $ line stage
Nref20t vss refdelay20 vss vss nmos_lvt l=20n nfin=8 $ step trim
Xrefload20 vss vdd refdelay20 refload20 INVx1_ASAP7_75t_L

* ref clock buffer
Nrefevenan refmid_even refdelay20 vss vss nmos_lvt l=20n nfin=2 $ copy of the div_clk buffer
Nrefevenap refmid_even refdelay20 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the div_clk buffer
Nreftrimn vss refmid_even vss vss nmos_lvt l=20n nfin=5 $ even clock trim, set by the code-width sweep
Nreftrimp vdd refmid_even vdd vdd pmos_lvt l=20n nfin=5 $ even clock trim, set by the code-width sweep
Creftrim refmid_even vss {0.3f*cfac}
Nrefevenbn sample_even refmid_even vss vss nmos_lvt l=20n nfin=4 nf=2 $ copy of the div_clk buffer
Nrefevenbp sample_even refmid_even vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ copy of the div_clk buffer
Nrefoddan refmid_odd refdelay20 vss vss nmos_lvt l=20n nfin=2 $ copy of the div_clk buffer
Nrefoddap refmid_odd refdelay20 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the div_clk buffer
Nrefoddbn sample_odd refmid_odd vss vss nmos_lvt l=20n nfin=4 nf=2 $ copy of the div_clk buffer
Nrefoddbp sample_odd refmid_odd vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ copy of the div_clk buffer

* retiming flops
Xflop0 vss vdd sample_even line0 q0 DFFHQNx1_ASAP7_75t_L
Xflop1 vss vdd sample_odd line1 q1 DFFHQNx1_ASAP7_75t_L
Xflop2 vss vdd sample_even line2 q2 DFFHQNx1_ASAP7_75t_L
Xflop3 vss vdd sample_odd line3 q3 DFFHQNx1_ASAP7_75t_L
Xflop4 vss vdd sample_even line4 q4 DFFHQNx1_ASAP7_75t_L
Xflop5 vss vdd sample_odd line5 q5 DFFHQNx1_ASAP7_75t_L
Xflop6 vss vdd sample_even line6 q6 DFFHQNx1_ASAP7_75t_L
Xflop7 vss vdd sample_odd line7 q7 DFFHQNx1_ASAP7_75t_L
Xflop8 vss vdd sample_even line8 q8 DFFHQNx1_ASAP7_75t_L
Xflop9 vss vdd sample_odd line9 q9 DFFHQNx1_ASAP7_75t_L
Xflop10 vss vdd sample_even line10 q10 DFFHQNx1_ASAP7_75t_L
Xflop11 vss vdd sample_odd line11 q11 DFFHQNx1_ASAP7_75t_L
Xflop12 vss vdd sample_even line12 q12 DFFHQNx1_ASAP7_75t_L
Xflop13 vss vdd sample_odd line13 q13 DFFHQNx1_ASAP7_75t_L
Xflop14 vss vdd sample_even line14 q14 DFFHQNx1_ASAP7_75t_L
Xflop15 vss vdd sample_odd line15 q15 DFFHQNx1_ASAP7_75t_L
Xflop16 vss vdd sample_even line16 q16 DFFHQNx1_ASAP7_75t_L
Xflop17 vss vdd sample_odd line17 q17 DFFHQNx1_ASAP7_75t_L
Xflop18 vss vdd sample_even line18 q18 DFFHQNx1_ASAP7_75t_L
Xflop19 vss vdd sample_odd line19 q19 DFFHQNx1_ASAP7_75t_L
Xflop20 vss vdd sample_even line20 q20 DFFHQNx1_ASAP7_75t_L
Xflop21 vss vdd sample_odd line21 q21 DFFHQNx1_ASAP7_75t_L
Xflop22 vss vdd sample_even line22 q22 DFFHQNx1_ASAP7_75t_L
Xflop23 vss vdd sample_odd line23 q23 DFFHQNx1_ASAP7_75t_L
Xflop24 vss vdd sample_even line24 q24 DFFHQNx1_ASAP7_75t_L
Xflop25 vss vdd sample_odd line25 q25 DFFHQNx1_ASAP7_75t_L
Xflop26 vss vdd sample_even line26 q26 DFFHQNx1_ASAP7_75t_L
Xflop27 vss vdd sample_odd line27 q27 DFFHQNx1_ASAP7_75t_L
Xflop28 vss vdd sample_even line28 q28 DFFHQNx1_ASAP7_75t_L
Xflop29 vss vdd sample_odd line29 q29 DFFHQNx1_ASAP7_75t_L
Xflop30 vss vdd sample_even line30 q30 DFFHQNx1_ASAP7_75t_L
Xflop31 vss vdd sample_odd line31 q31 DFFHQNx1_ASAP7_75t_L
Xflop32 vss vdd sample_even line32 q32 DFFHQNx1_ASAP7_75t_L
Xflop33 vss vdd sample_odd line33 q33 DFFHQNx1_ASAP7_75t_L
Xflop34 vss vdd sample_even line34 q34 DFFHQNx1_ASAP7_75t_L
Xflop35 vss vdd sample_odd line35 q35 DFFHQNx1_ASAP7_75t_L
Xflop36 vss vdd sample_even line36 q36 DFFHQNx1_ASAP7_75t_L
Xflop37 vss vdd sample_odd line37 q37 DFFHQNx1_ASAP7_75t_L
Xflop38 vss vdd sample_even line38 q38 DFFHQNx1_ASAP7_75t_L
Xflop39 vss vdd sample_odd line39 q39 DFFHQNx1_ASAP7_75t_L

* wire loads
Cw_divmid_even divmid_even vss {cw*cfac}
Cw_divbuf_even divbuf_even vss {cw*cfac}
Cw_clkdummy_even clkdummy_even vss {cw*cfac}
Cw_divmid_odd divmid_odd vss {cw*cfac}
Cw_divbuf_odd divbuf_odd vss {cw*cfac}
Cw_clkdummy_odd clkdummy_odd vss {cw*cfac}
Cw_line0 line0 vss {cw*cfac}
Cw_line1 line1 vss {cw*cfac}
Cw_line2 line2 vss {cw*cfac}
Cw_line3 line3 vss {cw*cfac}
Cw_line4 line4 vss {cw*cfac}
Cw_line5 line5 vss {cw*cfac}
Cw_line6 line6 vss {cw*cfac}
Cw_line7 line7 vss {cw*cfac}
Cw_line8 line8 vss {cw*cfac}
Cw_line9 line9 vss {cw*cfac}
Cw_line10 line10 vss {cw*cfac}
Cw_line11 line11 vss {cw*cfac}
Cw_line12 line12 vss {cw*cfac}
Cw_line13 line13 vss {cw*cfac}
Cw_line14 line14 vss {cw*cfac}
Cw_line15 line15 vss {cw*cfac}
Cw_line16 line16 vss {cw*cfac}
Cw_line17 line17 vss {cw*cfac}
Cw_line18 line18 vss {cw*cfac}
Cw_line19 line19 vss {cw*cfac}
Cw_line20 line20 vss {cw*cfac}
Cw_line21 line21 vss {cw*cfac}
Cw_line22 line22 vss {cw*cfac}
Cw_line23 line23 vss {cw*cfac}
Cw_line24 line24 vss {cw*cfac}
Cw_line25 line25 vss {cw*cfac}
Cw_line26 line26 vss {cw*cfac}
Cw_line27 line27 vss {cw*cfac}
Cw_line28 line28 vss {cw*cfac}
Cw_line29 line29 vss {cw*cfac}
Cw_line30 line30 vss {cw*cfac}
Cw_line31 line31 vss {cw*cfac}
Cw_line32 line32 vss {cw*cfac}
Cw_line33 line33 vss {cw*cfac}
Cw_line34 line34 vss {cw*cfac}
Cw_line35 line35 vss {cw*cfac}
Cw_line36 line36 vss {cw*cfac}
Cw_line37 line37 vss {cw*cfac}
Cw_line38 line38 vss {cw*cfac}
Cw_line39 line39 vss {cw*cfac}
Cw_lineend lineend vss {cw*cfac}
Cw_refdelay1 refdelay1 vss {cw*cfac}
Cw_refdelay2 refdelay2 vss {cw*cfac}
Cw_refdelay3 refdelay3 vss {cw*cfac}
Cw_refdelay4 refdelay4 vss {cw*cfac}
Cw_refdelay5 refdelay5 vss {cw*cfac}
Cw_refdelay6 refdelay6 vss {cw*cfac}
Cw_refdelay7 refdelay7 vss {cw*cfac}
Cw_refdelay8 refdelay8 vss {cw*cfac}
Cw_refdelay9 refdelay9 vss {cw*cfac}
Cw_refdelay10 refdelay10 vss {cw*cfac}
Cw_refdelay11 refdelay11 vss {cw*cfac}
Cw_refdelay12 refdelay12 vss {cw*cfac}
Cw_refdelay13 refdelay13 vss {cw*cfac}
Cw_refdelay14 refdelay14 vss {cw*cfac}
Cw_refdelay15 refdelay15 vss {cw*cfac}
Cw_refdelay16 refdelay16 vss {cw*cfac}
Cw_refdelay17 refdelay17 vss {cw*cfac}
Cw_refdelay18 refdelay18 vss {cw*cfac}
Cw_refdelay19 refdelay19 vss {cw*cfac}
Cw_refdelay20 refdelay20 vss {cw*cfac}
Cw_refload1 refload1 vss {cw*cfac}
Cw_refload2 refload2 vss {cw*cfac}
Cw_refload3 refload3 vss {cw*cfac}
Cw_refload4 refload4 vss {cw*cfac}
Cw_refload5 refload5 vss {cw*cfac}
Cw_refload6 refload6 vss {cw*cfac}
Cw_refload7 refload7 vss {cw*cfac}
Cw_refload8 refload8 vss {cw*cfac}
Cw_refload9 refload9 vss {cw*cfac}
Cw_refload10 refload10 vss {cw*cfac}
Cw_refload11 refload11 vss {cw*cfac}
Cw_refload12 refload12 vss {cw*cfac}
Cw_refload13 refload13 vss {cw*cfac}
Cw_refload14 refload14 vss {cw*cfac}
Cw_refload15 refload15 vss {cw*cfac}
Cw_refload16 refload16 vss {cw*cfac}
Cw_refload17 refload17 vss {cw*cfac}
Cw_refload18 refload18 vss {cw*cfac}
Cw_refload19 refload19 vss {cw*cfac}
Cw_refload20 refload20 vss {cw*cfac}
Cw_refmid_even refmid_even vss {cw*cfac}
Cw_sample_even sample_even vss {cw*cfac}
Cw_refmid_odd refmid_odd vss {cw*cfac}
Cw_sample_odd sample_odd vss {cw*cfac}
Cw_q0 q0 vss {cw*cfac}
Cw_q1 q1 vss {cw*cfac}
Cw_q2 q2 vss {cw*cfac}
Cw_q3 q3 vss {cw*cfac}
Cw_q4 q4 vss {cw*cfac}
Cw_q5 q5 vss {cw*cfac}
Cw_q6 q6 vss {cw*cfac}
Cw_q7 q7 vss {cw*cfac}
Cw_q8 q8 vss {cw*cfac}
Cw_q9 q9 vss {cw*cfac}
Cw_q10 q10 vss {cw*cfac}
Cw_q11 q11 vss {cw*cfac}
Cw_q12 q12 vss {cw*cfac}
Cw_q13 q13 vss {cw*cfac}
Cw_q14 q14 vss {cw*cfac}
Cw_q15 q15 vss {cw*cfac}
Cw_q16 q16 vss {cw*cfac}
Cw_q17 q17 vss {cw*cfac}
Cw_q18 q18 vss {cw*cfac}
Cw_q19 q19 vss {cw*cfac}
Cw_q20 q20 vss {cw*cfac}
Cw_q21 q21 vss {cw*cfac}
Cw_q22 q22 vss {cw*cfac}
Cw_q23 q23 vss {cw*cfac}
Cw_q24 q24 vss {cw*cfac}
Cw_q25 q25 vss {cw*cfac}
Cw_q26 q26 vss {cw*cfac}
Cw_q27 q27 vss {cw*cfac}
Cw_q28 q28 vss {cw*cfac}
Cw_q29 q29 vss {cw*cfac}
Cw_q30 q30 vss {cw*cfac}
Cw_q31 q31 vss {cw*cfac}
Cw_q32 q32 vss {cw*cfac}
Cw_q33 q33 vss {cw*cfac}
Cw_q34 q34 vss {cw*cfac}
Cw_q35 q35 vss {cw*cfac}
Cw_q36 q36 vss {cw*cfac}
Cw_q37 q37 vss {cw*cfac}
Cw_q38 q38 vss {cw*cfac}
Cw_q39 q39 vss {cw*cfac}
.ends lovat_tdc
