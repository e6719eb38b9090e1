# Operating point of the separation bench

The separation bench fed its -3 MHz image through two current sources written as `sin(0 {amp} 3meg 0 0 150)` and `sin(0 {amp} 3meg 0 0 240)`, with no DC value. ngspice then takes a source's transient value at t = 0 into the operating point, here +1.0 and -1.73 uA. The trim search that runs before the transient starts from that operating point, and at ss_cold it chose code 0 where the response bench, whose sources sit at zero, chose code 1. The separation figure at ss_cold was therefore taken at another code than every other figure of that corner, and read 36.31 dB.

## Fix

The source, the loads, the bench's mid-rail and the trim pins of every filter bench now come from one file, benches/fixture.sp, with an explicit DC value on every source, and the image sources of the separation bench carry `dc 0`. The Python benches include the same file. Every bench that runs the trim search prints the code it applied, and `make test` prints the table of codes of the sign-off run and fails when a bench's code differs from the response bench's at the same corner. In the clean-clone run of commit 0d07f1e every bench applied the response bench's code at every corner, and separation at ss_cold is 33.09 dB with code 1.
