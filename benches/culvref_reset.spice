* culvref on its rated load at the reset code: TRIM holds 13 through 1 kOhm and RST_N low
* forces 32; shared by the vref, startup, psrr and noise decks
Vone one 0 {vccd}
Rtrim0 one trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 one trim2 1k
Rtrim3 one trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 0 trim5 1k
Rrst 0 rst_n 1k

Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n culvref
Cload vref 0 10p
Rload vref 0 100k
Vnom nominal 0 {vnom}
