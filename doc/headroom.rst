Headroom
===========  ========================  ===============  =======  ==========  ==============  =======  ==========
device       role                      ss_cold Id (uA)  Vgs (V)  margin (V)  ff_hot Id (uA)  Vgs (V)  margin (V)
===========  ========================  ===============  =======  ==========  ==============  =======  ==========
in_i xcg     common-gate input         3.99             0.625    +0.206      9.12            0.241    +0.267
in_i xp13    input bias source         4.09             0.883    +0.493      8.35            0.692    +0.326
in_i xp5     replica diode             1.28             0.603    +0.553      2.79            0.244    +0.125
in_i xn5     replica sink              1.28             0.820    -0.034      2.79            0.801    +0.203
in_i xpl     gp line load              2.73             0.885    +0.324      4.25            0.760    -0.268
in_i xnl     gn line load              6.71             0.807    +0.323      13.37           0.803    +0.065
in_i xcp     class-AB control, p       0.85             0.695    +0.384      2.37            0.240    +0.889
in_i xcn     class-AB control, n       1.88             0.677    +0.381      1.89            0.531    +0.910
in_i xd2     translinear reference, p  1.34             0.737    +0.677      2.82            0.322    +0.174
in_i xdn2    translinear reference, n  1.34             0.687    +0.633      2.81            0.587    +0.488
in_i xp0     X stage, p                1.95             0.660    +0.727      5.09            0.352    +0.705
in_i xn0     X stage, n                1.01             0.609    +0.810      4.40            0.565    +0.804
ca1_i xcg    common-gate input         3.99             0.627    +0.180      9.22            0.243    +0.254
ca1_i xp13   input bias source         4.09             0.883    +0.491      8.35            0.692    +0.324
ca1_i xp5    replica diode             1.28             0.603    +0.553      2.79            0.244    +0.125
ca1_i xn5    replica sink              1.28             0.820    -0.034      2.79            0.801    +0.203
ca1_i xpl    gp line load              2.72             0.885    +0.288      4.17            0.764    -0.278
ca1_i xnl    gn line load              6.72             0.807    +0.350      13.39           0.803    +0.078
ca1_i xcp    class-AB control, p       1.90             0.731    +0.382      2.77            0.250    +0.880
ca1_i xcn    class-AB control, n       0.83             0.649    +0.397      1.40            0.518    +0.911
ca1_i xd2    translinear reference, p  1.34             0.737    +0.677      2.82            0.322    +0.174
ca1_i xdn2   translinear reference, n  1.34             0.687    +0.633      2.81            0.587    +0.488
ca1_i xp0    X stage, p                1.17             0.624    +0.746      4.73            0.342    +0.712
ca1_i xn0    X stage, n                1.74             0.636    +0.799      5.13            0.578    +0.797
ca1_i_6 xp   +6 copy, p                8.19             0.624    +0.986      28.83           0.342    +1.058
ca1_i_6 xnb  +6 mirror output, n       8.55             0.628    +0.760      29.97           0.607    +0.766
ca1_i_6 xn   +6 copy, n                11.26            0.636    +0.891      29.89           0.578    +1.258
ca1_i_6 xpb  +6 mirror output, p       11.66            0.733    +0.729      32.66           0.491    +0.656
ca1_q_6 xp   -6 copy, p                12.38            0.661    +0.708      29.81           0.354    +0.681
ca1_q_6 xn   -6 copy, n                6.61             0.608    +0.823      24.70           0.563    +0.837
xbias xp1    beta multiplier mirror    1.39             1.254    +0.835      2.81            1.128    +0.971
xbias xn2    beta multiplier, k = 4    1.39             0.683    +0.313      2.81            0.626    +0.541
xbias xo0    bias output sink          1.38             0.746    +0.538      2.83            0.728    +0.700
xmid xnt     amplifier tail            0.70             0.807    -0.073      1.38            0.806    -0.161
xmid xps     level-shift source        0.76             0.956    -0.197      1.79            0.794    -0.344
xmid xns     level-shift sink          1.34             0.812    +0.100      2.80            0.800    +0.328
xmid xno     follower, n               7.66             0.684    +0.769      17.11           0.608    +0.804
xmid xpo     follower, p               0.01             0.504    +0.852      0.37            0.185    +0.960
===========  ========================  ===============  =======  ==========  ==============  =======  ==========

Three groups of devices are in the linear region in that run.

The replica sink xn5 of every CA is 34 mV short at ss_cold. The replica then carries less than a third of the common-gate current, and X sits 23 mV above vcm at ss_cold (``x1i_offset_mv``) against 1.0 mV below it at ff_hot. The input pin sits 21 mV above the system mid-rail, so about 1 uA of DC flows into each input.

The gp line load xpl is 0.27 to 0.28 V short at ff_hot, where the lvt X-stage pfet needs only 0.34 V of Vgs, so gp sits close to vdd. The class-AB control then runs at a lower current than designed.

In midrail_ref the amplifier tail and the level-shift source run in the linear region at both corners. The loop still holds vcm within 1.1 mV of the divider (``vcm_offset_mv``), because their currents only set the amplifier's gain and the follower's bias.
