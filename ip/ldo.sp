* lovat_ldo: five-transistor OTA driving a PMOS pass device, unity gain from vref to vreg
.subckt lovat_ldo vref en vreg vdd vss

* enable
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic level only
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic level only
Nbias_sw bias_top enb vdd vdd pmos_lvt l=20n nfin=8 nf=2 $ keeps its drop under 10 mV at the bias current
Nbias_off bias enb vss vss nmos_lvt l=20n nfin=2 $ drains the tail gate while disabled
Npass_off gate en vdd vdd pmos_lvt l=20n nfin=4 $ holds the pass gate at vdd, no speed needed

* bias, about 75 uA at tt
Rbias bias_top bias {5k*rfac}
Nbias bias bias vss vss nmos_lvt l=20n nfin=10 nf=3 $ one eighteenth of the tail

* OTA
Ntail tail bias vss vss nmos_lvt l=20n nfin=10 nf=54 $ 18 times the bias diode, about 1.1 mA at ss, so the pair keeps 7 mS at 125 C
Nin_ref gate vref tail vss nmos_lvt l=30n nfin=10 nf=30 $ weak inversion at ss; gate area near the old 200 fins at 40 nm, since its gate current loads the vref filter
Nin_fb mirror vreg tail vss nmos_lvt l=30n nfin=10 nf=32 $ one fin in fifteen wider than Nin_ref, which sets vreg about 2 mV under vref at the top tap at ss
Nmir_diode mirror mirror vdd vdd pmos_lvt l=40n nfin=10 nf=150 $ Vsg near the pass device's at the top tap
Nmir_out gate mirror vdd vdd pmos_lvt l=40n nfin=10 nf=150 $ matches Nmir_diode

* pass device and compensation
* The gate node is the dominant pole. Its capacitance goes to vdd, so the pass gate follows vdd above the
* loop bandwidth and the pass device's Vsg stays put.
Npass vreg gate vdd vdd pmos_lvt l=40n nfin=16 nf=3200 $ stays in weak inversion, so saturated at 120 mV of dropout, up to the ring's 16 mA at the top tap
Cgate gate vdd {2p*cfac}
Cout vreg vss {2p*cfac}

* wire loads
Cw_enb enb vss {cw*cfac}
Cw_bias_top bias_top vss {cw*cfac}
Cw_bias bias vss {cw*cfac}
Cw_tail tail vss {cw*cfac}
Cw_mirror mirror vss {cw*cfac}
Cw_gate gate vss {cw*cfac}
Cw_vreg vreg vss {cw*cfac}
.ends lovat_ldo
