# Operating points of the trim benches at a floor() step

The trim benches set the seven trim pins from one code source through B sources of the form
floor(code / 2^k) - 2 floor(code / 2^(k+1)). With an integer code each floor() sits exactly on
its step, where it has no derivative, and at fast with a mismatch seed ngspice printed "Dynamic
gmin stepping failed" before true gmin stepping found the point. The model's block runs treat
any failure message as a failed run, so that seed's model_dnl run was void.

Fix: the B sources take floor((code + 0.5) / 2^k), half a code away from every step. Both fast
seeds then solved with no gmin stepping.
