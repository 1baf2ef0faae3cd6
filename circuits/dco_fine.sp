.subckt dco_fine LP LN VDD VSS FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30
+ FB0 FB1 FB2 FB3

* CONTROL INVERTERS
* A high FT or FB line turns its cells off, which raises the frequency.
XIT0 FT0 VSS VSS VDD VDD GT0 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT1 FT1 VSS VSS VDD VDD GT1 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT2 FT2 VSS VSS VDD VDD GT2 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT3 FT3 VSS VSS VDD VDD GT3 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT4 FT4 VSS VSS VDD VDD GT4 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT5 FT5 VSS VSS VDD VDD GT5 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT6 FT6 VSS VSS VDD VDD GT6 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT7 FT7 VSS VSS VDD VDD GT7 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT8 FT8 VSS VSS VDD VDD GT8 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT9 FT9 VSS VSS VDD VDD GT9 sky130_fd_sc_hd__inv_1     $ 16 switch gates, 12 fF
XIT10 FT10 VSS VSS VDD VDD GT10 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT11 FT11 VSS VSS VDD VDD GT11 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT12 FT12 VSS VSS VDD VDD GT12 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT13 FT13 VSS VSS VDD VDD GT13 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT14 FT14 VSS VSS VDD VDD GT14 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT15 FT15 VSS VSS VDD VDD GT15 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT16 FT16 VSS VSS VDD VDD GT16 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT17 FT17 VSS VSS VDD VDD GT17 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT18 FT18 VSS VSS VDD VDD GT18 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT19 FT19 VSS VSS VDD VDD GT19 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT20 FT20 VSS VSS VDD VDD GT20 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT21 FT21 VSS VSS VDD VDD GT21 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT22 FT22 VSS VSS VDD VDD GT22 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT23 FT23 VSS VSS VDD VDD GT23 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT24 FT24 VSS VSS VDD VDD GT24 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT25 FT25 VSS VSS VDD VDD GT25 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT26 FT26 VSS VSS VDD VDD GT26 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT27 FT27 VSS VSS VDD VDD GT27 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT28 FT28 VSS VSS VDD VDD GT28 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT29 FT29 VSS VSS VDD VDD GT29 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIT30 FT30 VSS VSS VDD VDD GT30 sky130_fd_sc_hd__inv_1  $ 16 switch gates, 12 fF
XIB0 FB0 VSS VSS VDD VDD GB0 sky130_fd_sc_hd__inv_1     $ up to 8 switch gates
XIB1 FB1 VSS VSS VDD VDD GB1 sky130_fd_sc_hd__inv_1     $ up to 8 switch gates
XIB2 FB2 VSS VSS VDD VDD GB2 sky130_fd_sc_hd__inv_1     $ up to 8 switch gates
XIB3 FB3 VSS VSS VDD VDD GB3 sky130_fd_sc_hd__inv_1     $ up to 8 switch gates

* THERMOMETER UNITS
XT0 LP LN GT0 VSS dco_fine_cell copies=16               $ 16 LSB
XT1 LP LN GT1 VSS dco_fine_cell copies=16               $ 16 LSB
XT2 LP LN GT2 VSS dco_fine_cell copies=16               $ 16 LSB
XT3 LP LN GT3 VSS dco_fine_cell copies=16               $ 16 LSB
XT4 LP LN GT4 VSS dco_fine_cell copies=16               $ 16 LSB
XT5 LP LN GT5 VSS dco_fine_cell copies=16               $ 16 LSB
XT6 LP LN GT6 VSS dco_fine_cell copies=16               $ 16 LSB
XT7 LP LN GT7 VSS dco_fine_cell copies=16               $ 16 LSB
XT8 LP LN GT8 VSS dco_fine_cell copies=16               $ 16 LSB
XT9 LP LN GT9 VSS dco_fine_cell copies=16               $ 16 LSB
XT10 LP LN GT10 VSS dco_fine_cell copies=16             $ 16 LSB
XT11 LP LN GT11 VSS dco_fine_cell copies=16             $ 16 LSB
XT12 LP LN GT12 VSS dco_fine_cell copies=16             $ 16 LSB
XT13 LP LN GT13 VSS dco_fine_cell copies=16             $ 16 LSB
XT14 LP LN GT14 VSS dco_fine_cell copies=16             $ 16 LSB
XT15 LP LN GT15 VSS dco_fine_cell copies=16             $ 16 LSB
XT16 LP LN GT16 VSS dco_fine_cell copies=16             $ 16 LSB
XT17 LP LN GT17 VSS dco_fine_cell copies=16             $ 16 LSB
XT18 LP LN GT18 VSS dco_fine_cell copies=16             $ 16 LSB
XT19 LP LN GT19 VSS dco_fine_cell copies=16             $ 16 LSB
XT20 LP LN GT20 VSS dco_fine_cell copies=16             $ 16 LSB
XT21 LP LN GT21 VSS dco_fine_cell copies=16             $ 16 LSB
XT22 LP LN GT22 VSS dco_fine_cell copies=16             $ 16 LSB
XT23 LP LN GT23 VSS dco_fine_cell copies=16             $ 16 LSB
XT24 LP LN GT24 VSS dco_fine_cell copies=16             $ 16 LSB
XT25 LP LN GT25 VSS dco_fine_cell copies=16             $ 16 LSB
XT26 LP LN GT26 VSS dco_fine_cell copies=16             $ 16 LSB
XT27 LP LN GT27 VSS dco_fine_cell copies=16             $ 16 LSB
XT28 LP LN GT28 VSS dco_fine_cell copies=16             $ 16 LSB
XT29 LP LN GT29 VSS dco_fine_cell copies=16             $ 16 LSB
XT30 LP LN GT30 VSS dco_fine_cell copies=16             $ 16 LSB

* BINARY BITS
* Bit n is written as copies=2^n, the same circuit as 2^n cells side by side.
XB0 LP LN GB0 VSS dco_fine_cell copies=1                $ 1 LSB
XB1 LP LN GB1 VSS dco_fine_cell copies=2                $ 2 LSB
XB2 LP LN GB2 VSS dco_fine_cell copies=4                $ 4 LSB
XB3 LP LN GB3 VSS dco_fine_cell copies=8                $ 8 LSB

* WIRE LOADS
CWP LP VSS 5f                                           $ tank bus along the bank
CWN LN VSS 5f                                           $ tank bus along the bank
CWT0 GT0 VSS 2f                                         $ gate line over 16 cells
CWT1 GT1 VSS 2f                                         $ gate line over 16 cells
CWT2 GT2 VSS 2f                                         $ gate line over 16 cells
CWT3 GT3 VSS 2f                                         $ gate line over 16 cells
CWT4 GT4 VSS 2f                                         $ gate line over 16 cells
CWT5 GT5 VSS 2f                                         $ gate line over 16 cells
CWT6 GT6 VSS 2f                                         $ gate line over 16 cells
CWT7 GT7 VSS 2f                                         $ gate line over 16 cells
CWT8 GT8 VSS 2f                                         $ gate line over 16 cells
CWT9 GT9 VSS 2f                                         $ gate line over 16 cells
CWT10 GT10 VSS 2f                                       $ gate line over 16 cells
CWT11 GT11 VSS 2f                                       $ gate line over 16 cells
CWT12 GT12 VSS 2f                                       $ gate line over 16 cells
CWT13 GT13 VSS 2f                                       $ gate line over 16 cells
CWT14 GT14 VSS 2f                                       $ gate line over 16 cells
CWT15 GT15 VSS 2f                                       $ gate line over 16 cells
CWT16 GT16 VSS 2f                                       $ gate line over 16 cells
CWT17 GT17 VSS 2f                                       $ gate line over 16 cells
CWT18 GT18 VSS 2f                                       $ gate line over 16 cells
CWT19 GT19 VSS 2f                                       $ gate line over 16 cells
CWT20 GT20 VSS 2f                                       $ gate line over 16 cells
CWT21 GT21 VSS 2f                                       $ gate line over 16 cells
CWT22 GT22 VSS 2f                                       $ gate line over 16 cells
CWT23 GT23 VSS 2f                                       $ gate line over 16 cells
CWT24 GT24 VSS 2f                                       $ gate line over 16 cells
CWT25 GT25 VSS 2f                                       $ gate line over 16 cells
CWT26 GT26 VSS 2f                                       $ gate line over 16 cells
CWT27 GT27 VSS 2f                                       $ gate line over 16 cells
CWT28 GT28 VSS 2f                                       $ gate line over 16 cells
CWT29 GT29 VSS 2f                                       $ gate line over 16 cells
CWT30 GT30 VSS 2f                                       $ gate line over 16 cells
CWB0 GB0 VSS 0.5f                                       $ gate line over 1 cells
CWB1 GB1 VSS 0.5f                                       $ gate line over 2 cells
CWB2 GB2 VSS 1f                                         $ gate line over 4 cells
CWB3 GB3 VSS 1.5f                                       $ gate line over 8 cells
.ends dco_fine
