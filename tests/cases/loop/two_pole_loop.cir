two-pole loop broken by series voltage injection

* FIRST STAGE
G1 0 first injected 0 1m
R1 first 0 100k
C1 first 0 15.9p

* SECOND STAGE
G2 second 0 first 0 1m
R2 second 0 20k
C2 second 0 1.1p

* FEEDBACK DIVIDER
Rf second returned 18k
Rg returned 0 2k

* INJECTION
Vinject injected returned dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1g
wrdata loop.txt v(injected) v(returned)
.endc
.end
