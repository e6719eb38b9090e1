.. written by doc/headroom.py from the headroom bench's logs

=============  ==========================  ===============  ===============  ==================  ==============  ==============  =================
device         role                        ss_cold Id (uA)  ss_cold Vgs (V)  ss_cold margin (V)  ff_hot Id (uA)  ff_hot Vgs (V)  ff_hot margin (V)
=============  ==========================  ===============  ===============  ==================  ==============  ==============  =================
in_i xpb       bias input diode            1.36             0.799            +0.673              2.91            0.555           +0.289
in_i xpn       bias mirror to the n diode  1.37             0.799            +0.789              2.97            0.554           +0.839
in_i xnd       bias diode, n               1.37             0.724            +0.638              2.97            0.683           +0.516
in_i xps       X bias source               1.34             0.798            +0.661              2.91            0.552           +0.657
in_i xcg       common-gate input           2.65             0.830            +0.234              5.79            0.494           +0.201
in_i xns       gn line sink                1.33             0.724            +0.465              2.89            0.682           +0.356
in_i xcr       common-gate replica         0.60             0.798            +0.717              2.02            0.522           +0.288
in_i xnr       replica sink                0.60             0.741            -0.074              2.02            0.701           +0.190
in_i xcpr      vcp replica                 0.70             0.785            +0.721              2.02            0.471           +0.300
in_i xncp      vcp sink                    0.70             0.739            -0.061              2.02            0.701           +0.241
in_i xpcn      vcn source                  0.56             0.804            -0.039              1.44            0.557           -0.031
in_i xncr      vcn replica                 0.56             0.723            +0.668              1.44            0.643           +0.539
in_i xpr       gp replica diode            1.04             0.705            +0.636              2.07            0.370           +0.227
in_i xnpr      gp replica sink             1.04             0.732            +0.868              2.07            0.700           +1.292
in_i xp0       X stage, p                  1.07             0.705            +0.749              2.32            0.370           +0.835
in_i xn0       X stage, n                  0.44             0.582            +0.826              2.94            0.579           +0.759
ca2_i xpb      bias input diode            1.36             0.799            +0.673              2.91            0.555           +0.289
ca2_i xpn      bias mirror to the n diode  1.37             0.799            +0.789              2.97            0.554           +0.839
ca2_i xnd      bias diode, n               1.37             0.724            +0.638              2.97            0.683           +0.516
ca2_i xps      X bias source               1.34             0.798            +0.657              2.91            0.552           +0.657
ca2_i xcg      common-gate input           2.66             0.834            +0.166              5.78            0.494           +0.204
ca2_i xns      gn line sink                1.33             0.724            +0.536              2.89            0.682           +0.353
ca2_i xcr      common-gate replica         0.60             0.798            +0.717              2.02            0.522           +0.288
ca2_i xnr      replica sink                0.60             0.741            -0.074              2.02            0.701           +0.190
ca2_i xcpr     vcp replica                 0.70             0.785            +0.721              2.02            0.471           +0.300
ca2_i xncp     vcp sink                    0.70             0.739            -0.061              2.02            0.701           +0.241
ca2_i xpcn     vcn source                  0.56             0.804            -0.039              1.44            0.557           -0.031
ca2_i xncr     vcn replica                 0.56             0.723            +0.668              1.44            0.643           +0.539
ca2_i xpr      gp replica diode            1.04             0.727            +0.641              2.07            0.406           +0.226
ca2_i xnpr     gp replica sink             1.04             0.732            +0.845              2.07            0.700           +1.256
ca2_i xp0      X stage, p                  1.56             0.727            +0.734              3.36            0.406           +0.811
ca2_i xn0      X stage, n                  1.69             0.652            +0.793              2.85            0.576           +0.761
xin_i4 xp1     gain-5 copy, p              1.07             0.705            +0.747              2.32            0.370           +0.817
xin_i4 xpc1    gain-5 cascode, p           1.07             0.818            +0.070              2.32            0.460           +0.118
xin_i4 xna1    gain-5 mirror diode, n      1.07             0.745            +0.654              2.32            0.684           +0.517
xin_i4 xnb1    gain-5 mirror output, n     1.09             0.745            +0.814              2.36            0.684           +0.726
xin_i4 xn1     gain-5 copy, n              0.45             0.582            +0.826              2.92            0.579           +0.784
xin_i4 xnc1    gain-5 cascode, n           0.45             0.691            +0.033              2.92            0.647           +0.219
xin_i4 xpa1    gain-5 mirror diode, p      0.45             0.739            +0.617              2.92            0.630           +0.234
xin_i4 xpb1    gain-5 mirror output, p     0.45             0.739            +0.673              3.04            0.630           +0.610
xca2_i_6 xp1   +6 copy, p                  1.56             0.727            +0.711              3.34            0.406           +0.763
xca2_i_6 xpc1  +6 cascode, p               1.56             0.844            +0.016              3.34            0.491           +0.070
xca2_i_6 xna1  +6 mirror diode, n          1.56             0.808            +0.705              3.34            0.737           +0.545
xca2_i_6 xnb1  +6 mirror output, n         1.58             0.808            +0.783              3.42            0.737           +0.731
xca2_i_6 xn1   +6 copy, n                  1.70             0.652            +0.722              2.83            0.576           +0.789
xca2_i_6 xnc1  +6 cascode, n               1.70             0.758            -0.041              2.83            0.644           +0.301
xca2_i_6 xpa1  +6 mirror diode, p          1.70             0.850            +0.632              2.83            0.546           +0.162
xca2_i_6 xpb1  +6 mirror output, p         1.69             0.850            +0.595              3.18            0.546           +0.589
xca2_q_6 xp1   -6 copy, p                  1.56             0.727            +0.727              3.38            0.406           +0.834
xca2_q_6 xn1   -6 copy, n                  1.62             0.648            +0.802              3.38            0.594           +0.725
xbias xp1      beta multiplier mirror      0.67             1.253            +0.839              1.43            1.130           +0.967
xbias xn2      beta multiplier, k = 4      0.34             0.683            +0.317              0.72            0.626           +0.536
xbias xo0      bias output sink            1.36             0.744            +0.754              2.91            0.731           +1.059
xmid xnt       amplifier tail              0.64             0.647            +0.260              1.45            0.566           +0.375
xmid xa2       amplifier, vcm side         0.32             0.539            +0.662              0.72            0.477           +1.015
xmid xag       amplifier mirror output     0.32             0.685            +0.633              0.72            0.335           +0.220
xmid xps       stack driver                0.32             0.691            +0.120              0.75            0.338           +0.179
xmid xdn       stack diode, n              0.32             0.633            +0.589              0.75            0.555           +0.477
xmid xdp       stack diode, p              0.32             0.569            +0.527              0.75            0.200           +0.103
xmid xns       stack sink                  0.64             0.647            +0.267              1.50            0.566           +0.748
xmid xno       follower, n, one finger     0.58             0.649            +0.782              1.80            0.590           +0.797
xmid xpo       follower, p, one finger     0.30             0.553            +0.832              0.82            0.164           +0.929
=============  ==========================  ===============  ===============  ==================  ==============  ==============  =================

=========================================  ====  =======  ======
figure                                     unit  ss_cold  ff_hot
=========================================  ====  =======  ======
vcm against the bench's mid-rail           mV    -0.1     -0.0
X of in_i against vcm                      mV    +26.0    -24.0
X of in_q against vcm                      mV    +26.0    -24.0
X of ca1_i against vcm                     mV    +34.5    -30.4
X of ca1_q against vcm                     mV    +30.9    -27.6
X of ca2_i against vcm                     mV    +35.7    -28.4
X of ca2_q against vcm                     mV    +35.5    -27.4
midrail_ref follower, n side, all fingers  uA    9.25     28.78
midrail_ref follower, p side, all fingers  uA    4.83     13.19
current that vcm delivers                  uA    4.42     15.60
bias_gen vp less vn                        mV    -297.1   +39.3
bias_gen start-up diode xs1                pA    3.6e-06  0.42
=========================================  ====  =======  ======
