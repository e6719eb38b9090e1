.. written by doc/headroom.py from the headroom bench's logs

===========  ========================  ===============  ===============  ==================  ==============  ==============  =================
device       role                      ss_cold Id (uA)  ss_cold Vgs (V)  ss_cold margin (V)  ff_hot Id (uA)  ff_hot Vgs (V)  ff_hot margin (V)
===========  ========================  ===============  ===============  ==================  ==============  ==============  =================
in_i xcg     common-gate input         0.64             0.624            +0.203              1.44            0.235           +0.256
in_i xp13    input bias source         0.66             0.751            +0.647              1.44            0.438           +0.606
in_i xp5     replica diode             0.66             0.606            +0.556              1.46            0.246           +0.125
in_i xn5     replica sink              1.32             0.715            +0.024              2.92            0.676           +0.288
in_i xpl     gp line load              0.67             0.753            +0.472              1.38            0.448           -0.019
in_i xnl     gn line load              1.31             0.711            +0.388              2.83            0.675           +0.153
in_i xcp     class-AB control, p       0.24             0.703            +0.386              0.90            0.265           +0.890
in_i xcn     class-AB control, n       0.86             0.675            +0.384              0.96            0.531           +0.926
in_i xd2     translinear reference, p  0.67             0.739            +0.679              1.47            0.324           +0.173
in_i xdn2    translinear reference, n  1.33             0.687            +0.633              2.92            0.589           +0.489
in_i xp0     X stage, p                0.87             0.656            +0.735              2.25            0.331           +0.726
in_i xn0     X stage, n                0.47             0.610            +0.809              2.48            0.570           +0.790
ca2_i xcg    common-gate input         0.65             0.626            +0.181              1.43            0.235           +0.265
ca2_i xp13   input bias source         0.66             0.751            +0.645              1.44            0.438           +0.607
ca2_i xp5    replica diode             0.66             0.606            +0.556              1.46            0.246           +0.125
ca2_i xn5    replica sink              1.32             0.715            +0.024              2.92            0.676           +0.288
ca2_i xpl    gp line load              0.66             0.753            +0.444              1.39            0.447           -0.011
ca2_i xnl    gn line load              1.31             0.711            +0.411              2.83            0.675           +0.143
ca2_i xcp    class-AB control, p       0.45             0.732            +0.383              0.80            0.256           +0.896
ca2_i xcn    class-AB control, n       0.44             0.652            +0.396              1.18            0.541           +0.924
ca2_i xd2    translinear reference, p  0.67             0.739            +0.679              1.47            0.324           +0.173
ca2_i xdn2   translinear reference, n  1.33             0.687            +0.633              2.92            0.589           +0.489
ca2_i xp0    X stage, p                0.58             0.628            +0.749              2.39            0.340           +0.720
ca2_i xn0    X stage, n                0.73             0.633            +0.801              2.22            0.560           +0.795
ca2_i_6 xp   +6 copy, p                0.63             0.628            +0.986              2.50            0.340           +1.057
ca2_i_6 xnb  +6 mirror output, n       0.66             0.632            +0.789              2.59            0.603           +0.756
ca2_i_6 xn   +6 copy, n                0.73             0.633            +0.911              2.29            0.560           +1.282
ca2_i_6 xpb  +6 mirror output, p       0.75             0.720            +0.717              2.52            0.472           +0.672
ca2_q_6 xp   -6 copy, p                0.62             0.633            +0.740              2.33            0.336           +0.734
ca2_q_6 xn   -6 copy, n                0.65             0.627            +0.809              2.32            0.564           +0.784
xbias xp1    beta multiplier mirror    0.67             1.253            +0.839              1.43            1.130           +0.967
xbias xn2    beta multiplier, k = 4    0.34             0.683            +0.317              0.72            0.626           +0.536
xbias xo0    bias output sink          1.36             0.744            +0.721              2.91            0.731           +1.028
xmid xnt     amplifier tail            0.75             0.694            +0.078              1.60            0.645           +0.048
xmid xps     level-shift source        1.10             0.831            -0.072              2.48            0.566           -0.144
xmid xns     level-shift sink          1.32             0.713            +0.098              2.89            0.674           +0.332
xmid xno     follower, n               0.33             0.638            +0.774              0.81            0.545           +0.818
xmid xpo     follower, p               0.01             0.571            +0.853              0.33            0.273           +0.954
===========  ========================  ===============  ===============  ==================  ==============  ==============  =================

=========================================  ====  =======  ======
figure                                     unit  ss_cold  ff_hot
=========================================  ====  =======  ======
vcm against the bench's mid-rail           mV    +0.4     +1.4
X of in_i against vcm                      mV    +18.2    -10.4
X of in_q against vcm                      mV    +18.2    -10.4
X of ca1_i against vcm                     mV    +20.4    -11.2
X of ca1_q against vcm                     mV    +18.2    -10.2
X of ca2_i against vcm                     mV    +19.9    -11.3
X of ca2_q against vcm                     mV    +19.5    -10.9
midrail_ref follower, n side, all fingers  uA    7.97     19.47
midrail_ref follower, p side, all fingers  uA    0.06     1.97
current that vcm delivers                  uA    7.91     17.50
bias_gen vp less vn                        mV    -297.1   +39.3
bias_gen start-up diode xs1                pA    3.6e-06  0.42
=========================================  ====  =======  ======
