.. written by doc/headroom.py from the headroom bench's logs

=============  ==========================  ===============  ===============  ==================  ==============  ==============  =================
device         role                        ss_cold Id (uA)  ss_cold Vgs (V)  ss_cold margin (V)  ff_hot Id (uA)  ff_hot Vgs (V)  ff_hot margin (V)
=============  ==========================  ===============  ===============  ==================  ==============  ==============  =================
in_i xpb       bias input diode            1.36             0.799            +0.673              2.91            0.555           +0.289
in_i xpn       bias mirror to the n diode  1.37             0.799            +0.789              2.97            0.554           +0.839
in_i xnd       bias diode, n               1.37             0.724            +0.638              2.97            0.683           +0.516
in_i xps       X bias source               1.34             0.798            +0.662              2.91            0.552           +0.657
in_i xcg       common-gate input           2.65             0.829            +0.248              5.79            0.494           +0.198
in_i xns       gn line sink                1.32             0.724            +0.451              2.89            0.682           +0.359
in_i xcr       common-gate replica         0.60             0.798            +0.717              2.02            0.522           +0.288
in_i xnr       replica sink                0.60             0.741            -0.074              2.02            0.701           +0.190
in_i xcpr      vcp replica                 0.70             0.785            +0.721              2.02            0.471           +0.300
in_i xncp      vcp sink                    0.70             0.739            -0.061              2.02            0.701           +0.241
in_i xpcn      vcn source                  0.56             0.804            -0.039              1.44            0.557           -0.031
in_i xncr      vcn replica                 0.56             0.723            +0.668              1.44            0.643           +0.539
in_i xpr       gp replica diode            1.04             0.705            +0.636              2.07            0.370           +0.227
in_i xnpr      gp replica sink             1.04             0.732            +0.868              2.07            0.700           +1.292
in_i xp0       X stage, p                  1.07             0.705            +0.750              2.32            0.370           +0.835
in_i xn0       X stage, n                  0.31             0.567            +0.830              3.04            0.582           +0.757
ca2_i xpb      bias input diode            1.36             0.799            +0.673              2.91            0.555           +0.289
ca2_i xpn      bias mirror to the n diode  1.37             0.799            +0.789              2.97            0.554           +0.839
ca2_i xnd      bias diode, n               1.37             0.724            +0.638              2.97            0.683           +0.516
ca2_i xps      X bias source               1.34             0.798            +0.657              2.91            0.552           +0.657
ca2_i xcg      common-gate input           2.66             0.834            +0.165              5.78            0.493           +0.206
ca2_i xns      gn line sink                1.33             0.724            +0.536              2.89            0.682           +0.351
ca2_i xcr      common-gate replica         0.60             0.798            +0.717              2.02            0.522           +0.288
ca2_i xnr      replica sink                0.60             0.741            -0.074              2.02            0.701           +0.190
ca2_i xcpr     vcp replica                 0.70             0.785            +0.721              2.02            0.471           +0.300
ca2_i xncp     vcp sink                    0.70             0.739            -0.061              2.02            0.701           +0.241
ca2_i xpcn     vcn source                  0.56             0.804            -0.039              1.44            0.557           -0.031
ca2_i xncr     vcn replica                 0.56             0.723            +0.668              1.44            0.643           +0.539
ca2_i xpr      gp replica diode            1.04             0.727            +0.641              2.07            0.406           +0.226
ca2_i xnpr     gp replica sink             1.04             0.732            +0.845              2.07            0.700           +1.256
ca2_i xp0      X stage, p                  1.56             0.727            +0.734              3.36            0.406           +0.811
ca2_i xn0      X stage, n                  1.71             0.653            +0.793              2.79            0.574           +0.762
xin_i4 xp1     gain-4 copy, p              1.07             0.705            +0.741              2.32            0.370           +0.816
xin_i4 xpc1    gain-4 cascode, p           1.07             0.824            +0.032              2.32            0.462           +0.100
xin_i4 xna1    gain-4 mirror diode, n      1.07             0.785            +0.696              2.32            0.702           +0.536
xin_i4 xnb1    gain-4 mirror output, n     1.09             0.785            +0.820              2.37            0.702           +0.719
xin_i4 xn1     gain-4 copy, n              0.32             0.567            +0.843              3.02            0.582           +0.781
xin_i4 xnc1    gain-4 cascode, n           0.32             0.679            +0.069              3.02            0.648           +0.289
xin_i4 xpa1    gain-4 mirror diode, p      0.32             0.694            +0.586              3.02            0.559           +0.165
xin_i4 xpb1    gain-4 mirror output, p     0.33             0.694            +0.683              3.40            0.558           +0.617
xca2_i_6 xp1   +6 copy, p                  1.56             0.727            +0.711              3.34            0.406           +0.763
xca2_i_6 xpc1  +6 cascode, p               1.56             0.844            +0.016              3.34            0.491           +0.070
xca2_i_6 xna1  +6 mirror diode, n          1.56             0.808            +0.705              3.34            0.737           +0.545
xca2_i_6 xnb1  +6 mirror output, n         1.58             0.808            +0.783              3.42            0.737           +0.730
xca2_i_6 xn1   +6 copy, n                  1.72             0.653            +0.720              2.77            0.574           +0.791
xca2_i_6 xnc1  +6 cascode, n               1.72             0.759            -0.042              2.77            0.643           +0.305
xca2_i_6 xpa1  +6 mirror diode, p          1.72             0.852            +0.633              2.77            0.542           +0.161
xca2_i_6 xpb1  +6 mirror output, p         1.71             0.852            +0.593              3.12            0.541           +0.593
xca2_q_6 xp1   -6 copy, p                  1.56             0.727            +0.726              3.38            0.406           +0.837
xca2_q_6 xn1   -6 copy, n                  1.63             0.649            +0.803              3.36            0.593           +0.723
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
X of in_i against vcm                      mV    +30.9    -28.0
X of in_q against vcm                      mV    +30.9    -28.0
X of ca1_i against vcm                     mV    +34.7    -30.7
X of ca1_q against vcm                     mV    +30.1    -27.0
X of ca2_i against vcm                     mV    +35.8    -28.5
X of ca2_q against vcm                     mV    +35.5    -27.4
midrail_ref follower, n side, all fingers  uA    9.25     28.78
midrail_ref follower, p side, all fingers  uA    4.83     13.19
current that vcm delivers                  uA    4.42     15.60
bias_gen vp less vn                        mV    -297.1   +39.3
bias_gen start-up diode xs1                pA    3.6e-06  0.42
=========================================  ====  =======  ======
