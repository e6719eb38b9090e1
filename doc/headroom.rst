Headroom
========

The CAs run from one supply with every X node at vcm, so each branch must stay in saturation at 1.7 V and -40 C (ss_cold) and must not starve at 1.9 V and 85 C (ff_hot). The input is a common-gate pfet_01v8_lvt folded against a bias source, and no follower has a mirror diode in its drain. The class-AB control and the X stage use lvt devices because a standard-threshold stack does not fit at ss_cold.

The table is the operating point of ``benches/headroom.sp`` (``signoff sim signoff/cadbiquad.toml headroom --corner ss_cold``, and the same at ff_hot), on the schematic, with the trim code that each corner's search chose (1 at ss_cold, 5 at ff_hot). Vgs is the magnitude from the kit models. The margin is Vds less the model's Vdsat, so a negative margin means that the device is in the linear region. in_i and ca1_i stand for all six CAs, which differ only in their loads.

===========  ==============================  ===============  =========  ==========  ==============  =========  ==========
device       role                            ss_cold id (uA)  Vgs (V)    margin (V)  ff_hot id (uA)  Vgs (V)    margin (V)
===========  ==============================  ===============  =========  ==========  ==============  =========  ==========
in_i xcg     common-gate input               3.99             0.625      +0.206      9.12            0.241      +0.267    
in_i xp13    input bias source               4.09             0.883      +0.493      8.35            0.692      +0.326    
in_i xp5     replica diode                   1.28             0.603      +0.553      2.79            0.244      +0.125    
in_i xn5     replica sink                    1.28             0.820      -0.034      2.79            0.801      +0.203    
in_i xpl     gp line load                    2.73             0.885      +0.324      4.25            0.760      -0.268    
in_i xnl     gn line load                    6.71             0.807      +0.323      13.37           0.803      +0.065    
in_i xcp     class-AB control, p             0.85             0.695      +0.384      2.37            0.240      +0.889    
in_i xcn     class-AB control, n             1.88             0.677      +0.381      1.89            0.531      +0.910    
in_i xd2     translinear reference, p        1.34             0.737      +0.677      2.82            0.322      +0.174    
in_i xdn2    translinear reference, n        1.34             0.687      +0.633      2.81            0.587      +0.488    
in_i xp0     X stage, p                      1.95             0.660      +0.727      5.09            0.352      +0.705    
in_i xn0     X stage, n                      1.01             0.609      +0.810      4.40            0.565      +0.804    
ca1_i xcg    common-gate input               3.99             0.627      +0.179      9.24            0.243      +0.250    
ca1_i xp13   input bias source               4.09             0.883      +0.491      8.35            0.692      +0.324    
ca1_i xp5    replica diode                   1.28             0.603      +0.553      2.79            0.244      +0.125    
ca1_i xn5    replica sink                    1.28             0.820      -0.034      2.79            0.801      +0.203    
ca1_i xpl    gp line load                    2.72             0.885      +0.288      4.15            0.765      -0.281    
ca1_i xnl    gn line load                    6.72             0.807      +0.351      13.39           0.803      +0.082    
ca1_i xcp    class-AB control, p             1.92             0.731      +0.381      2.88            0.253      +0.877    
ca1_i xcn    class-AB control, n             0.80             0.648      +0.397      1.28            0.514      +0.910    
ca1_i xd2    translinear reference, p        1.34             0.737      +0.677      2.82            0.322      +0.174    
ca1_i xdn2   translinear reference, n        1.34             0.687      +0.633      2.81            0.587      +0.488    
ca1_i xp0    X stage, p                      1.16             0.623      +0.746      4.64            0.340      +0.713    
ca1_i xn0    X stage, n                      1.77             0.637      +0.799      5.37            0.582      +0.795    
ca1_i_6 xp   ca1_i +6 copy, p                8.27             0.623      +0.965      29.30           0.340      +0.999    
ca1_i_6 xnb  ca1_i +6 mirror out, n          8.48             0.651      +0.734      29.91           0.670      +0.693    
ca1_i_6 xn   ca1_i +6 copy, n                11.50            0.637      +0.811      31.89           0.582      +1.099    
ca1_i_6 xpb  ca1_i +6 mirror out, p          11.57            0.812      +0.686      32.81           0.647      +0.573    
ca1_q_6 xp   ca1_q -6 copy, p                12.41            0.661      +0.707      30.46           0.357      +0.671    
ca1_q_6 xn   ca1_q -6 copy, n                6.60             0.608      +0.824      23.75           0.560      +0.847    
xbias xp1    bias_gen mirror                 1.39             1.254      +0.835      2.81            1.128      +0.971    
xbias xn2    bias_gen k = 4 device           1.39             0.683      +0.313      2.81            0.626      +0.541    
xbias xo0    bias_gen output sink            1.38             0.746      +0.538      2.83            0.728      +0.700    
xmid xnt     midrail_ref amplifier tail      0.70             0.807      -0.073      1.38            0.806      -0.161    
xmid xps     midrail_ref level-shift source  0.76             0.956      -0.197      1.79            0.794      -0.344    
xmid xns     midrail_ref level-shift sink    1.34             0.812      +0.100      2.80            0.800      +0.328    
xmid xno     midrail_ref follower, n         7.66             0.684      +0.769      17.11           0.608      +0.804    
xmid xpo     midrail_ref follower, p         0.01             0.504      +0.852      0.37            0.185      +0.960    
===========  ==============================  ===============  =========  ==========  ==============  =========  ==========

Three groups of devices are in the linear region in that run.

The replica sink xn5 of every CA is 34 mV short at ss_cold. The replica then carries less than a third of the common-gate current, and X sits 23 mV above vcm at ss_cold (``x1i_offset_mv``) against 0.6 mV at ff_hot. The input pin sits 21 mV above the system mid-rail, so about 1 uA of DC flows into each input.

The gp line load xpl is 0.27 V short at ff_hot, where the lvt X-stage pfet needs only 0.34 V and gp rises to 1.56 V. The class-AB control then runs at a lower current than designed.

In midrail_ref the amplifier tail and the level-shift source run in the linear region at both corners. The loop still holds vcm within 1.1 mV of the divider (``vcm_offset_mv``), because their currents only set the amplifier's gain and the follower's bias.
