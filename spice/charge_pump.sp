* Current-steering charge pump

.subckt charge_pump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd vss

* reference current
* The amplifier holds vref at 0.3 vdd, so 0.7 vdd / Rref flows in the
* reference unit and Icp scales with vdd and tracks the filter resistors.
Rtop vdd vhalf {140k*rscale} $ divider to 0.3 vdd, 3.5 uA
Rbot vhalf vss {60k*rscale}
Rref vdd vref {98k*rscale} $ 5 uA at tt, one LSB
Nnref vref vbn vss vss nmos_lvt l=42n nfin=4 $ one NMOS unit, as in the array

* reference amplifier
* PMOS pair, because vref and vhalf sit at 0.2 V. The resistor tail needs no
* bias, so the pump has no start-up state.
Rta vdd sra {50k*rscale} $ about 5 uA tail at tt
Npa1 ma vref sra vdd pmos_lvt l=42n nfin=8 $ + input, diode side
Npa2 vbn vhalf sra vdd pmos_lvt l=42n nfin=8 $ - input
Nna1 ma ma vss vss nmos_lvt l=42n nfin=4 $ mirror load
Nna2 vbn ma vss vss nmos_lvt l=42n nfin=4
Cbn vbn vss {1p*cscale} $ dominant pole of the reference loop

* replica branch
* The replica copies two units with both switches on. Its amplifier moves
* vbp until the replica midpoint equals vctrl, so up and down currents match
* wherever vctrl sits.
Nprs vrp vbp vdd vdd pmos_lvt l=42n nfin=10 $ two PMOS units
Npro vrep vss vrp vdd pmos_lvt l=21n nfin=3 $ switch, 1/8 of the main one
Nnro vrep vdd vrn vss nmos_lvt l=21n nfin=2 $ switch, 1/8 of the main one
Nnrs vrn vbn vss vss nmos_lvt l=42n nfin=8 $ two NMOS units

* replica amplifier
* NMOS pair in weak inversion with a resistor tail, so the input reaches
* down to 0.2 V. The gain falls there but stays well above the need.
Rtb stb vss {40k*rscale} $ about 3.5 uA tail at vctrl 0.35 V
Nnb1 mb vrep stb vss nmos_lvt l=42n nfin=16 $ + input, diode side
Nnb2 vbp vctrl stb vss nmos_lvt l=42n nfin=16 $ - input
Npb1 mb mb vdd vdd pmos_lvt l=42n nfin=4 $ mirror load
Npb2 vbp mb vdd vdd pmos_lvt l=42n nfin=4
Cbp vbp vdd {2p*cscale} $ dominant pole, the replica midpoint is high impedance

* dummy buffer
* Unity-gain follower that holds the dummy node at vctrl.
Rtc stc vss {20k*rscale} $ about 5 uA tail at vctrl 0.35 V, above the idle mismatch it must absorb
Nnc1 mc vctrl stc vss nmos_lvt l=42n nfin=16 $ + input
Nnc2 vdum vdum stc vss nmos_lvt l=42n nfin=16 $ - input tied to the output
Npc1 mc mc vdd vdd pmos_lvt l=42n nfin=6 $ mirror load
Npc2 vdum mc vdd vdd pmos_lvt l=42n nfin=6
Cdum vdum vss {0.5p*cscale} $ absorbs the steering kicks

* code inverters
Np0i icpb0 icp0 vdd vdd pmos_lvt l=21n nfin=1
Nn0i icpb0 icp0 vss vss nmos_lvt l=21n nfin=1
Np1i icpb1 icp1 vdd vdd pmos_lvt l=21n nfin=1
Nn1i icpb1 icp1 vss vss nmos_lvt l=21n nfin=1
Np2i icpb2 icp2 vdd vdd pmos_lvt l=21n nfin=1
Nn2i icpb2 icp2 vss vss nmos_lvt l=21n nfin=1
Np3i icpb3 icp3 vdd vdd pmos_lvt l=21n nfin=1
Nn3i icpb3 icp3 vss vss nmos_lvt l=21n nfin=1
Np4i icpb4 icp4 vdd vdd pmos_lvt l=21n nfin=1
Nn4i icpb4 icp4 vss vss nmos_lvt l=21n nfin=1

* gate selectors
* A bit that is off has its source gates tied to the rail instead of a
* series switch, which would cost headroom at the output.
Npg0a gp0 icpb0 vbp vdd pmos_lvt l=21n nfin=1
Nng0a gp0 icp0 vbp vss nmos_lvt l=21n nfin=1
Npg0b gp0 icp0 vdd vdd pmos_lvt l=21n nfin=1
Npg1a gp1 icpb1 vbp vdd pmos_lvt l=21n nfin=1
Nng1a gp1 icp1 vbp vss nmos_lvt l=21n nfin=1
Npg1b gp1 icp1 vdd vdd pmos_lvt l=21n nfin=1
Npg2a gp2 icpb2 vbp vdd pmos_lvt l=21n nfin=1
Nng2a gp2 icp2 vbp vss nmos_lvt l=21n nfin=1
Npg2b gp2 icp2 vdd vdd pmos_lvt l=21n nfin=1
Npg3a gp3 icpb3 vbp vdd pmos_lvt l=21n nfin=1
Nng3a gp3 icp3 vbp vss nmos_lvt l=21n nfin=1
Npg3b gp3 icp3 vdd vdd pmos_lvt l=21n nfin=1
Npg4a gp4 icpb4 vbp vdd pmos_lvt l=21n nfin=1
Nng4a gp4 icp4 vbp vss nmos_lvt l=21n nfin=1
Npg4b gp4 icp4 vdd vdd pmos_lvt l=21n nfin=1
Npn0a gn0 icpb0 vbn vdd pmos_lvt l=21n nfin=1
Nnn0a gn0 icp0 vbn vss nmos_lvt l=21n nfin=1
Nnn0b gn0 icpb0 vss vss nmos_lvt l=21n nfin=1
Npn1a gn1 icpb1 vbn vdd pmos_lvt l=21n nfin=1
Nnn1a gn1 icp1 vbn vss nmos_lvt l=21n nfin=1
Nnn1b gn1 icpb1 vss vss nmos_lvt l=21n nfin=1
Npn2a gn2 icpb2 vbn vdd pmos_lvt l=21n nfin=1
Nnn2a gn2 icp2 vbn vss nmos_lvt l=21n nfin=1
Nnn2b gn2 icpb2 vss vss nmos_lvt l=21n nfin=1
Npn3a gn3 icpb3 vbn vdd pmos_lvt l=21n nfin=1
Nnn3a gn3 icp3 vbn vss nmos_lvt l=21n nfin=1
Nnn3b gn3 icpb3 vss vss nmos_lvt l=21n nfin=1
Npn4a gn4 icpb4 vbn vdd pmos_lvt l=21n nfin=1
Nnn4a gn4 icp4 vbn vss nmos_lvt l=21n nfin=1
Nnn4b gn4 icpb4 vss vss nmos_lvt l=21n nfin=1

* up sources
* Unit of 5 fins at 42 nm runs near gm/ID 18 at 5 uA, for a low saturation
* voltage and high output resistance.
Nps0 sp gp0 vdd vdd pmos_lvt l=42n nfin=5
Nps1 sp gp1 vdd vdd pmos_lvt l=42n nfin=10
Nps2 sp gp2 vdd vdd pmos_lvt l=42n nfin=20
Nps3 sp gp3 vdd vdd pmos_lvt l=42n nfin=40
Nps4 sp gp4 vdd vdd pmos_lvt l=42n nfin=80

* down sources
* Unit of 4 fins at 42 nm, near gm/ID 20 at 5 uA.
Nns0 sn gn0 vss vss nmos_lvt l=42n nfin=4
Nns1 sn gn1 vss vss nmos_lvt l=42n nfin=8
Nns2 sn gn2 vss vss nmos_lvt l=42n nfin=16
Nns3 sn gn3 vss vss nmos_lvt l=42n nfin=32
Nns4 sn gn4 vss vss nmos_lvt l=42n nfin=64

* steering switches
Npsw1 vctrl upb sp vdd pmos_lvt l=21n nfin=24 $ about 60 mV drop at 80 uA, wider than the NMOS switch for a like drop
Npsw2 vdum up sp vdd pmos_lvt l=21n nfin=24 $ matched dummy side
Nnsw1 vctrl dn sn vss nmos_lvt l=21n nfin=16 $ about 60 mV drop at 80 uA
Nnsw2 vdum dnb sn vss nmos_lvt l=21n nfin=16 $ matched dummy side

* wire load
Cw_vhalf vhalf vss {cwire}
Cw_vref vref vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_sra sra vss {cwire}
Cw_ma ma vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vrp vrp vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_vrn vrn vss {cwire}
Cw_stb stb vss {cwire}
Cw_mb mb vss {cwire}
Cw_stc stc vss {cwire}
Cw_mc mc vss {cwire}
Cw_vdum vdum vss {cwire}
Cw_icpb0 icpb0 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_icpb3 icpb3 vss {cwire}
Cw_icpb4 icpb4 vss {cwire}
Cw_gp0 gp0 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gp4 gp4 vss {cwire}
Cw_gn0 gn0 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gn4 gn4 vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
.ends charge_pump
