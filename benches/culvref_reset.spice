* culvref on its rated load at the reset codes: TRIM holds 13 and CTRIM 45 through 1 kOhm, and
* RST_N low forces both to 32; shared by the vref, startup, psrr and noise decks
Vone one 0 {vccd}
Rtrim0 one trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 one trim2 1k
Rtrim3 one trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 0 trim5 1k
Rctrim0 one ctrim0 1k
Rctrim1 0 ctrim1 1k
Rctrim2 one ctrim2 1k
Rctrim3 one ctrim3 1k
Rctrim4 0 ctrim4 1k
Rctrim5 one ctrim5 1k
Rrst 0 rst_n 1k

Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n
+ ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref
Cload vref 0 10p
Rload vref 0 100k
Vnom nominal 0 {vnom}
