* ----------------------------------------------------------------------------
* antrate_clkgen.spice : two-phase non-overlapping clock generator
* ----------------------------------------------------------------------------
.subckt antrate_clkgen CLK P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA VSSA

* ================================================================ clock input
XI0N   CKB   CLK   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, one gate load on the bench clock
XI0P   CKB   CLK   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, one gate load on the bench clock
XI1N   CK    CKB   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
XI1P   CK    CKB   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum

* ================================================================ phase 1
* P1E rises only after P2 itself has fallen, so the loads sit inside the loop.
XG1NA  N1    CKB   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, non-overlap NOR
XG1NB  N1    P2    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, non-overlap NOR
XG1PA  G1M   CKB   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, non-overlap NOR
XG1PB  N1    P2    G1M   VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, non-overlap NOR
XI1AN  N1B   N1    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
XI1AP  N1B   N1    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
XI1BN  N1C   E1    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, feeds the complement driver
XI1BP  N1C   E1    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, feeds the complement driver
* two long-channel stages set the lead of the early phase
XI1CN  D1A   N1B   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI1CP  D1A   N1B   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI1DN  D1B   D1A   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI1DP  D1B   D1A   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI1EN  D1C   D1B   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, feeds the complement driver
XI1EP  D1C   D1B   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, feeds the complement driver
* The early phase rises with the late one and falls ahead of it.
XN1NA  E1    N1    E1M   VSSA sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ series pair, twice minimum
XN1NB  E1M   D1C   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ series pair, twice minimum
XN1PA  E1    N1    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
XN1PB  E1    D1C   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
* output drivers
XO1EN  P1E   E1    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO1EP  P1E   E1    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates
XO1EBN P1EB  N1C   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO1EBP P1EB  N1C   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates
XO1N   P1    D1B   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO1P   P1    D1B   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates
XO1BN  P1B   D1C   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO1BP  P1B   D1C   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates

* ================================================================ phase 2
* P2E rises only after P1 itself has fallen, so the loads sit inside the loop.
XG2NA  N2    CK    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, non-overlap NOR
XG2NB  N2    P1    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, non-overlap NOR
XG2PA  G2M   CK    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, non-overlap NOR
XG2PB  N2    P1    G2M   VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, non-overlap NOR
XI2AN  N2B   N2    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
XI2AP  N2B   N2    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
XI2BN  N2C   E2    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, feeds the complement driver
XI2BP  N2C   E2    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, feeds the complement driver
* two long-channel stages set the lead of the early phase
XI2CN  D2A   N2B   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI2CP  D2A   N2B   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI2DN  D2B   D2A   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI2DP  D2B   D2A   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42  l=3.0   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel, delay
XI2EN  D2C   D2B   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, feeds the complement driver
XI2EP  D2C   D2B   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, feeds the complement driver
* The early phase rises with the late one and falls ahead of it.
XN2NA  E2    N2    E2M   VSSA sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ series pair, twice minimum
XN2NB  E2M   D2C   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ series pair, twice minimum
XN2PA  E2    N2    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
XN2PB  E2    D2C   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
* output drivers
XO2EN  P2E   E2    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO2EP  P2E   E2    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates
XO2EBN P2EB  N2C   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO2EBP P2EB  N2C   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates
XO2N   P2    D2B   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO2P   P2    D2B   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates
XO2BN  P2B   D2C   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sized for 150 fF of switch gates
XO2BP  P2B   D2C   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sized for 150 fF of switch gates

* ================================================================ wire loads
* wire loads, estimated until drawn
CW1   P1    VSSA  5f
CW2   P1B   VSSA  5f
CW3   P2    VSSA  5f
CW4   P2B   VSSA  5f
CW5   P1E   VSSA  5f
CW6   P1EB  VSSA  5f
CW7   P2E   VSSA  5f
CW8   P2EB  VSSA  5f

.ends antrate_clkgen
