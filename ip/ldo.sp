* lovat_ldo: five-transistor OTA driving a PMOS pass device, unity gain from vref to vreg
.subckt lovat_ldo vref en vreg vdd vss

* enable
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic level only
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic level only
Nbias_sw bias_top enb vdd vdd pmos_lvt l=20n nfin=8 nf=2 $ keeps its drop under 10 mV at the bias current
Nbias_off bias enb vss vss nmos_lvt l=20n nfin=2 $ drains the tail gate while disabled
Npass_off gate en vdd vdd pmos_lvt l=20n nfin=4 $ lifts the 20 pF gate to vdd in about 1 ns

* bias, about 75 uA
Rbias bias_top bias {5k*rfac}
Nbias bias bias vss vss nmos_lvt l=20n nfin=10 nf=3 $ one tenth of the tail

* OTA
Ntail tail bias vss vss nmos_lvt l=20n nfin=10 nf=38 $ 950 uA, so the pair keeps 7 mS down to the bottom tap
Nin_ref gate vref tail vss nmos_lvt l=40n nfin=10 nf=20 $ weak inversion, gm/Id near 19
Nin_fb mirror vreg tail vss nmos_lvt l=40n nfin=10 nf=20 $ matches Nin_ref
Nmir_diode mirror mirror vdd vdd pmos_lvt l=40n nfin=10 nf=60 $ Vsg near the pass device's
Nmir_out gate mirror vdd vdd pmos_lvt l=40n nfin=10 nf=60 $ matches Nmir_diode

* pass device and compensation
Npass vreg gate vdd vdd pmos_lvt l=40n nfin=16 nf=600 $ weak inversion keeps gm/gds above 15 at 120 mV of dropout
Rzero gate gate_cap {10*rfac}
Cgate gate_cap vdd {20p*cfac}
Cout vreg vss {2p*cfac}

* wire loads
Cw_enb enb vss {cw*cfac}
Cw_bias_top bias_top vss {cw*cfac}
Cw_bias bias vss {cw*cfac}
Cw_tail tail vss {cw*cfac}
Cw_mirror mirror vss {cw*cfac}
Cw_gate gate vss {cw*cfac}
Cw_gate_cap gate_cap vss {cw*cfac}
Cw_vreg vreg vss {cw*cfac}
.ends lovat_ldo
