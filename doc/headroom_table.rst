.. written by doc/headroom.py from the headroom bench's logs

===========  ========================  ===============  ===============  ==================  ==============  ==============  =================
device       role                      ss_cold Id (uA)  ss_cold Vgs (V)  ss_cold margin (V)  ff_hot Id (uA)  ff_hot Vgs (V)  ff_hot margin (V)
===========  ========================  ===============  ===============  ==================  ==============  ==============  =================
in_i xcg     common-gate input         0.64             0.625            +0.202              1.44            0.235           +0.254
in_i xp13    input bias source         0.66             0.751            +0.648              1.44            0.438           +0.607
in_i xp5     replica diode             0.66             0.606            +0.556              1.46            0.246           +0.125
in_i xn5     replica sink              1.32             0.716            +0.023              2.92            0.676           +0.287
in_i xpl     gp line load              0.67             0.753            +0.471              1.38            0.448           -0.019
in_i xnl     gn line load              1.31             0.711            +0.388              2.83            0.675           +0.153
in_i xcp     class-AB control, p       0.24             0.704            +0.386              0.91            0.265           +0.890
in_i xcn     class-AB control, n       0.85             0.674            +0.385              0.95            0.531           +0.926
in_i xd2     translinear reference, p  0.67             0.739            +0.679              1.47            0.324           +0.173
in_i xdn2    translinear reference, n  1.33             0.687            +0.633              2.92            0.589           +0.489
in_i xp0     X stage, p                0.86             0.655            +0.736              2.25            0.331           +0.727
in_i xn0     X stage, n                0.47             0.610            +0.808              2.50            0.570           +0.789
ca2_i xcg    common-gate input         0.65             0.626            +0.181              1.43            0.235           +0.264
ca2_i xp13   input bias source         0.66             0.751            +0.646              1.44            0.438           +0.608
ca2_i xp5    replica diode             0.66             0.606            +0.556              1.46            0.246           +0.125
ca2_i xn5    replica sink              1.32             0.716            +0.023              2.92            0.676           +0.287
ca2_i xpl    gp line load              0.66             0.753            +0.444              1.39            0.447           -0.011
ca2_i xnl    gn line load              1.31             0.711            +0.411              2.83            0.675           +0.143
ca2_i xcp    class-AB control, p       0.44             0.731            +0.383              0.80            0.256           +0.896
ca2_i xcn    class-AB control, n       0.44             0.652            +0.396              1.18            0.541           +0.924
ca2_i xd2    translinear reference, p  0.67             0.739            +0.679              1.47            0.324           +0.173
ca2_i xdn2   translinear reference, n  1.33             0.687            +0.633              2.92            0.589           +0.489
ca2_i xp0    X stage, p                0.58             0.628            +0.750              2.40            0.340           +0.721
ca2_i xn0    X stage, n                0.73             0.632            +0.800              2.21            0.560           +0.795
ca2_i_6 xp   +6 copy, p                0.63             0.628            +0.985              2.50            0.340           +1.056
ca2_i_6 xnb  +6 mirror output, n       0.66             0.632            +0.788              2.60            0.603           +0.755
ca2_i_6 xn   +6 copy, n                0.73             0.632            +0.911              2.29            0.560           +1.282
ca2_i_6 xpb  +6 mirror output, p       0.75             0.719            +0.717              2.52            0.472           +0.673
ca2_q_6 xp   -6 copy, p                0.62             0.633            +0.741              2.33            0.336           +0.735
ca2_q_6 xn   -6 copy, n                0.65             0.626            +0.808              2.32            0.564           +0.784
xbias xp1    beta multiplier mirror    0.67             1.253            +0.839              1.43            1.130           +0.967
xbias xn2    beta multiplier, k = 4    0.34             0.683            +0.317              0.72            0.626           +0.536
xbias xo0    bias output sink          1.36             0.744            +0.721              2.91            0.731           +1.028
xmid xnt     amplifier tail            0.75             0.694            +0.078              1.60            0.645           +0.048
xmid xps     level-shift source        0.88             0.857            -0.117              2.15            0.598           -0.207
xmid xns     level-shift sink          1.33             0.713            +0.159              2.90            0.674           +0.410
xmid xno     follower, n               1.32             0.686            +0.767              2.99            0.610           +0.800
xmid xpo     follower, p               0.00             0.509            +0.853              0.08            0.194           +0.962
===========  ========================  ===============  ===============  ==================  ==============  ==============  =================

Offsets: x2i_offset_mv +20.0 mV at ss_cold, x2i_offset_mv -11.2 mV at ff_hot, xin_offset_mv +18.3 mV at ss_cold, xin_offset_mv -10.3 mV at ff_hot, vcm_offset_mv -0.3 mV at ss_cold, vcm_offset_mv +0.5 mV at ff_hot.
