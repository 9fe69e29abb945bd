*SPEF "ieee 1481-1999"
*DESIGN "pair"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
a I
y O

*D_NET a 1.25
*CONN
*P a I
*I u1:A I *L 0.002
*CAP
1 a:0 1.25
*RES
1 a u1:A 0.01
*END

*D_NET y 3.5
*CONN
*P y O
*I u1:Y O *D inv
*CAP
1 y:0 3.5
*RES
1 u1:Y y 0.02
*END
