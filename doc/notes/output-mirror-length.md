# Length of the non-inverting output mirrors

The non-inverting outputs pass one more mirror than the inverting ones, and the +6 and -6 cross-couplings use one of each. The length of that mirror trades its lag against its gain error, and both split the I and Q image rejection.

With L = 1 um the response bench gave 63 dB on I and 38.7 dB on Q at tt, in a working netlist with ideal bias and vcm. With L = 2 um the split was reversed. L = 1.5 um balances the two at tt (42.1 dB on Q, 49.3 dB on I in `signoff run signoff/cadbiquad.toml`), but the split moves with the corner: Q is worse at ff_hot (34.2 against 46.1 dB) and I at ss_cold (38.3 against 48.8 dB).

The stability bench prints the lag of the two couplings at 3 MHz. They differ by 2.87 degrees at tt against a budget of 0.5 degree, so image rejection at ff_hot stays open. A fix must give both couplings the same structure, for example a cascode stage in the inverting output that adds the same pole as the mirror.
