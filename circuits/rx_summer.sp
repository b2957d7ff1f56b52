* rx_summer: current-steering summer with threshold vernier, trim and DFE currents
.subckt rx_summer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vdd vss params: wire_factor=2

* loads
Rloadp vdd outp {6k*rfactor} $ output pole near 21 GHz at ss with the slicer load
Rloadn vdd outn {6k*rfactor}

* input pair on split tails
Ninp outn inp sourcep vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ lvt, since an slvt pair went into triode with the preamp output near 0.55 V
Ninn outp inn sourcen vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Rdegen sourcep sourcen {1.1k*rfactor} $ gain near 1.7 at ss, held over the 50 mV of DFE offset at the crossing
Ntailp sourcep nbias vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07 $ 90 uA a side at 10 uA per fin
Ntailn sourcen nbias vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07

* DAC unit bias
Nunitref punit nbias vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA reference for the PMOS line
Nunitrefp punit punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nunitmirror nlow punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA into the unit diode
Ncasmirror vcas punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA into the sign-switch gate diode
Ncasdiode vcas vcas casfoot vss nmos_rvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ two stacked rvt fins put vcas near 0.52 V at ss, which leaves 150 mV on the sum nodes at full code
Ncasfoot casfoot vcas vss vss nmos_rvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nunitdiode nlow nlow vss vss nmos_lvt l=20n nfin=19 m=4 asej=1.387e-14 adej=1.387e-14 psej=1.026e-06 pdej=1.026e-06 $ 0.13 uA per fin, a trim step is 16 fins, near 3.8 mV at the input
Nhalfmirror nhalf punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA into the half-unit diode
Nhalfdiode nhalf nhalf vss vss nmos_lvt l=20n nfin=16 m=9 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 0.07 uA per fin, a weight step is 28 fins
Nverniermirror nvernier punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA into the threshold reference
Nvernierdiode nvernier nvernier vernierfoot vss nmos_lvt l=20n nfin=16 m=92 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 46 fins a half unit against the sources' 32 keeps the step near 0.5 mV at the input
Rvernierdegen vernierfoot vss {4452*rfactor} $ 10 uA drops the bit sources' 44.5 mV, so the mirror ratio holds

* threshold DAC
* Each bit source has 32 fins a half unit against mismatch, on a reference of its own, and sits on a
* resistor of 204.8 kohm over its bit weight: 0.217 uA a half unit drops 44.5 mV on it at tt, which
* divides the sources' threshold mismatch by 1 + gm*R so that the carries on multiples of 32 codes hold
* their direction. Each bit switch grows with its bit so that every source sees the same drain voltage.
* The switches are lvt: slvt switches of this size leaked about 7 steps at code zero at ss, a 4 mV step
* where the sign turns.
Nthrsrc0 thrbit0 nvernier thrfoot0 vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ half a unit, near 0.2 mV at the pad
Rthrdegen0 thrfoot0 vss {204.8k*rfactor} $ 44.5 mV at tt leaves the source saturated with the sum node's headroom
Nthrsw0 thrsum t0 thrbit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc1 thrbit1 nvernier thrfoot1 vss nmos_lvt l=20n nfin=32 m=2 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen1 thrfoot1 vss {102.4k*rfactor} $ the same 44.5 mV at every bit, so that the bits keep their ratio
Nthrsw1 thrsum t1 thrbit1 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc2 thrbit2 nvernier thrfoot2 vss nmos_lvt l=20n nfin=32 m=4 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen2 thrfoot2 vss {51.2k*rfactor}
Nthrsw2 thrsum t2 thrbit2 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc3 thrbit3 nvernier thrfoot3 vss nmos_lvt l=20n nfin=32 m=8 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen3 thrfoot3 vss {25.6k*rfactor}
Nthrsw3 thrsum t3 thrbit3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nthrsrc4 thrbit4 nvernier thrfoot4 vss nmos_lvt l=20n nfin=32 m=16 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen4 thrfoot4 vss {12.8k*rfactor}
Nthrsw4 thrsum t4 thrbit4 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nthrsrc5 thrbit5 nvernier thrfoot5 vss nmos_lvt l=20n nfin=32 m=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen5 thrfoot5 vss {6.4k*rfactor}
Nthrsw5 thrsum t5 thrbit5 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nthrsrc6 thrbit6 nvernier thrfoot6 vss nmos_lvt l=20n nfin=32 m=64 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen6 thrfoot6 vss {3.2k*rfactor}
Nthrsw6 thrsum t6 thrbit6 vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nthrsrc7 thrbit7 nvernier thrfoot7 vss nmos_lvt l=20n nfin=32 m=128 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rthrdegen7 thrfoot7 vss {1.6k*rfactor}
Nthrsw7 thrsum t7 thrbit7 vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
* The sign switches take their gates from vcas, not vdd, so that they stay saturated at small codes. Driven
* to vdd they sat in triode and hung the sum node on the output, a slow tail that read as 15 ps at ss.
Nthrsignp outp tsbar thrsum vss nmos_slvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ ts low sinks from outp and moves the threshold positive
Nthrsignn outn tson thrsum vss nmos_slvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Ntsinvp tsbar ts vcas vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ static code, on level vcas
Ntsinvn tsbar ts vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ntsbufp tson tsbar vcas vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ntsbufn tson tsbar vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* common-mode return
* An exact copy of the threshold sources, degenerated and switched the same way on the same reference,
* so that the injectors return the threshold's own current at every corner and under the same kind of
* mismatch. It carries every bit, so that the injectors' share moves smoothly with the code.
Nreplicasrc0 replicabit0 nvernier replicafoot0 vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ the threshold source's size, so the copy tracks it
Rreplicadegen0 replicafoot0 vss {204.8k*rfactor} $ the threshold bit's own degeneration
Nreplicasw0 pthr t0 replicabit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ the threshold switch's size, so the copy's source sees the same drain voltage
Nreplicasrc1 replicabit1 nvernier replicafoot1 vss nmos_lvt l=20n nfin=32 m=2 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen1 replicafoot1 vss {102.4k*rfactor}
Nreplicasw1 pthr t1 replicabit1 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nreplicasrc2 replicabit2 nvernier replicafoot2 vss nmos_lvt l=20n nfin=32 m=4 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen2 replicafoot2 vss {51.2k*rfactor}
Nreplicasw2 pthr t2 replicabit2 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nreplicasrc3 replicabit3 nvernier replicafoot3 vss nmos_lvt l=20n nfin=32 m=8 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen3 replicafoot3 vss {25.6k*rfactor}
Nreplicasw3 pthr t3 replicabit3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nreplicasrc4 replicabit4 nvernier replicafoot4 vss nmos_lvt l=20n nfin=32 m=16 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen4 replicafoot4 vss {12.8k*rfactor}
Nreplicasw4 pthr t4 replicabit4 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nreplicasrc5 replicabit5 nvernier replicafoot5 vss nmos_lvt l=20n nfin=32 m=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen5 replicafoot5 vss {6.4k*rfactor}
Nreplicasw5 pthr t5 replicabit5 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nreplicasrc6 replicabit6 nvernier replicafoot6 vss nmos_lvt l=20n nfin=32 m=64 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen6 replicafoot6 vss {3.2k*rfactor}
Nreplicasw6 pthr t6 replicabit6 vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nreplicasrc7 replicabit7 nvernier replicafoot7 vss nmos_lvt l=20n nfin=32 m=128 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Rreplicadegen7 replicafoot7 vss {1.6k*rfactor}
Nreplicasw7 pthr t7 replicabit7 vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06
Nthrdiode pthr pthr vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ about 7 uA per fin at full scale
Nthrinjp outp pthr vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ half the threshold current into each side holds the common mode
Nthrinjn outn pthr vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* trim DAC
Ntrimsrc0 trimbit0 nlow vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ step near 3.9 mV at the input at ss, 16 fins against mismatch
Ntrimsw0 trimsum r0 trimbit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ grows with the bit so its drop stays small
Ntrimsrc1 trimbit1 nlow vss vss nmos_lvt l=20n nfin=16 m=2 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntrimsw1 trimsum r1 trimbit1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ntrimsrc2 trimbit2 nlow vss vss nmos_lvt l=20n nfin=16 m=4 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntrimsw2 trimsum r2 trimbit2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntrimsrc3 trimbit3 nlow vss vss nmos_lvt l=20n nfin=16 m=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntrimsw3 trimsum r3 trimbit3 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Ntrimsignp outp rsbar trimsum vss nmos_slvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ gate at vcas, as the threshold sign
Ntrimsignn outn rson trimsum vss nmos_slvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07
Nrsinvp rsbar rs vcas vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nrsinvn rsbar rs vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nrsbufp rson rsbar vcas vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nrsbufn rson rsbar vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08


* trim common-mode return
Ntrimreplicasrc0 trimreplicabit0 nlow vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ copy of the trim for the common mode only
Ntrimreplicasw0 ptrim r0 trimreplicabit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ntrimreplicasrc1 trimreplicabit1 nlow vss vss nmos_lvt l=20n nfin=16 m=2 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntrimreplicasw1 ptrim r1 trimreplicabit1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ntrimreplicasrc2 trimreplicabit2 nlow vss vss nmos_lvt l=20n nfin=16 m=4 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntrimreplicasw2 ptrim r2 trimreplicabit2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntrimreplicasrc3 trimreplicabit3 nlow vss vss nmos_lvt l=20n nfin=16 m=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntrimreplicasw3 ptrim r3 trimreplicabit3 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Ntrimdiode ptrim ptrim vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntriminjp outp ptrim vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ half the trim current into each side holds the common mode
Ntriminjn outn ptrim vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* bleed
Nbleedp outp punit vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ 80 uA lifts the output common mode, so that the sign switches stay saturated at small codes
Nbleedn outn punit vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07

* DFE weight
Ndfesrc0 dfebit0 nhalf vss vss nmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06 $ near 1.2 mV a step at the input at ss, sunk straight from the pair tail so the steps stay even
Ndfesw0 dfetail w0 dfebit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ grows with the bit so its drop stays small
Ndfesrc1 dfebit1 nhalf vss vss nmos_lvt l=20n nfin=28 m=2 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Ndfesw1 dfetail w1 dfebit1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfesrc2 dfebit2 nhalf vss vss nmos_lvt l=20n nfin=28 m=4 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Ndfesw2 dfetail w2 dfebit2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndfesrc3 dfebit3 nhalf vss vss nmos_lvt l=20n nfin=28 m=8 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Ndfesw3 dfetail w3 dfebit3 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Ndfesrc4 dfebit4 nhalf vss vss nmos_lvt l=20n nfin=16 m=28 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ndfesw4 dfetail w4 dfebit4 vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07

* DFE common-mode return
Ndfereplicasrc0 dfereplicabit0 nhalf vss vss nmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06 $ copy of the weight for the common mode only
Ndfereplicasw0 pdfe w0 dfereplicabit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ndfereplicasrc1 dfereplicabit1 nhalf vss vss nmos_lvt l=20n nfin=28 m=2 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Ndfereplicasw1 pdfe w1 dfereplicabit1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfereplicasrc2 dfereplicabit2 nhalf vss vss nmos_lvt l=20n nfin=28 m=4 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Ndfereplicasw2 pdfe w2 dfereplicabit2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndfereplicasrc3 dfereplicabit3 nhalf vss vss nmos_lvt l=20n nfin=28 m=8 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Ndfereplicasw3 pdfe w3 dfereplicabit3 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Ndfereplicasrc4 dfereplicabit4 nhalf vss vss nmos_lvt l=20n nfin=16 m=28 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ndfereplicasw4 pdfe w4 dfereplicabit4 vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ndfediodep pdfe pdfe vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ wide enough to leave the copy 150 mV at full weight
Ndfeinjp outp pdfe vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ half the weight current into each side holds the common mode
Ndfeinjn outn pdfe vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* DFE pairs
Ndfe0p outp d0 dfetail vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins keep dfetail above 150 mV at full weight
Ndfe0n outn d0b dfetail vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfe1p outp d1 dfetail vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfe1n outn d1b dfetail vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfe2p outp d2 dfetail vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfe2n outn d2b dfetail vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* wire loads, doubled for sign-off, wire_factor=1 for the estimated view
Cw_outp outp vss {0.15f*cfactor*wire_factor}
Cw_outn outn vss {0.15f*cfactor*wire_factor}
Cw_sourcep sourcep vss {0.15f*cfactor*wire_factor}
Cw_sourcen sourcen vss {0.15f*cfactor*wire_factor}
Cw_punit punit vss {0.15f*cfactor*wire_factor}
Cw_nlow nlow vss {0.15f*cfactor*wire_factor}
Cw_nhalf nhalf vss {0.15f*cfactor*wire_factor}
Cw_vcas vcas vss {0.15f*cfactor*wire_factor}
Cw_casfoot casfoot vss {0.15f*cfactor*wire_factor}
Cw_nvernier nvernier vss {0.15f*cfactor*wire_factor}
Cw_tson tson vss {0.15f*cfactor*wire_factor}
Cw_tsbar tsbar vss {0.15f*cfactor*wire_factor}
Cw_rson rson vss {0.15f*cfactor*wire_factor}
Cw_rsbar rsbar vss {0.15f*cfactor*wire_factor}
Cw_pthr pthr vss {0.15f*cfactor*wire_factor}
Cw_ptrim ptrim vss {0.15f*cfactor*wire_factor}
Cw_pdfe pdfe vss {0.15f*cfactor*wire_factor}
Cw_thrsum thrsum vss {0.15f*cfactor*wire_factor}
Cw_trimsum trimsum vss {0.15f*cfactor*wire_factor}
Cw_dfetail dfetail vss {0.15f*cfactor*wire_factor}
Cw_dfebit0 dfebit0 vss {0.15f*cfactor*wire_factor}
Cw_dfebit1 dfebit1 vss {0.15f*cfactor*wire_factor}
Cw_dfebit2 dfebit2 vss {0.15f*cfactor*wire_factor}
Cw_dfebit3 dfebit3 vss {0.15f*cfactor*wire_factor}
Cw_dfebit4 dfebit4 vss {0.15f*cfactor*wire_factor}
Cw_dfereplicabit0 dfereplicabit0 vss {0.15f*cfactor*wire_factor}
Cw_dfereplicabit1 dfereplicabit1 vss {0.15f*cfactor*wire_factor}
Cw_dfereplicabit2 dfereplicabit2 vss {0.15f*cfactor*wire_factor}
Cw_dfereplicabit3 dfereplicabit3 vss {0.15f*cfactor*wire_factor}
Cw_dfereplicabit4 dfereplicabit4 vss {0.15f*cfactor*wire_factor}
Cw_replicabit0 replicabit0 vss {0.15f*cfactor*wire_factor}
Cw_replicabit1 replicabit1 vss {0.15f*cfactor*wire_factor}
Cw_replicabit2 replicabit2 vss {0.15f*cfactor*wire_factor}
Cw_replicabit3 replicabit3 vss {0.15f*cfactor*wire_factor}
Cw_replicabit4 replicabit4 vss {0.15f*cfactor*wire_factor}
Cw_replicabit5 replicabit5 vss {0.15f*cfactor*wire_factor}
Cw_replicabit6 replicabit6 vss {0.15f*cfactor*wire_factor}
Cw_replicabit7 replicabit7 vss {0.15f*cfactor*wire_factor}
Cw_thrbit0 thrbit0 vss {0.15f*cfactor*wire_factor}
Cw_thrbit1 thrbit1 vss {0.15f*cfactor*wire_factor}
Cw_thrbit2 thrbit2 vss {0.15f*cfactor*wire_factor}
Cw_thrbit3 thrbit3 vss {0.15f*cfactor*wire_factor}
Cw_thrbit4 thrbit4 vss {0.15f*cfactor*wire_factor}
Cw_thrbit5 thrbit5 vss {0.15f*cfactor*wire_factor}
Cw_thrbit6 thrbit6 vss {0.15f*cfactor*wire_factor}
Cw_thrbit7 thrbit7 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot0 thrfoot0 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot1 thrfoot1 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot2 thrfoot2 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot3 thrfoot3 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot4 thrfoot4 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot5 thrfoot5 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot6 thrfoot6 vss {0.15f*cfactor*wire_factor}
Cw_thrfoot7 thrfoot7 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot0 replicafoot0 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot1 replicafoot1 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot2 replicafoot2 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot3 replicafoot3 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot4 replicafoot4 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot5 replicafoot5 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot6 replicafoot6 vss {0.15f*cfactor*wire_factor}
Cw_replicafoot7 replicafoot7 vss {0.15f*cfactor*wire_factor}
Cw_vernierfoot vernierfoot vss {0.15f*cfactor*wire_factor}
Cw_trimbit0 trimbit0 vss {0.15f*cfactor*wire_factor}
Cw_trimbit1 trimbit1 vss {0.15f*cfactor*wire_factor}
Cw_trimbit2 trimbit2 vss {0.15f*cfactor*wire_factor}
Cw_trimbit3 trimbit3 vss {0.15f*cfactor*wire_factor}
Cw_trimreplicabit0 trimreplicabit0 vss {0.15f*cfactor*wire_factor}
Cw_trimreplicabit1 trimreplicabit1 vss {0.15f*cfactor*wire_factor}
Cw_trimreplicabit2 trimreplicabit2 vss {0.15f*cfactor*wire_factor}
Cw_trimreplicabit3 trimreplicabit3 vss {0.15f*cfactor*wire_factor}
.ends rx_summer
