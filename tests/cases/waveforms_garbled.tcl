# hd's last point lost its share
waveform hd {{0 0} {0.1711 0.1} {0.5656 0.5} {1.0550 0.9} {1.7020}}
waveform hdll {{0 0} {0.1745 0.1} {0.5773 0.5} {1.0603 0.9} {1.7357 1}}
