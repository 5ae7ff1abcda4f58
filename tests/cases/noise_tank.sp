noise factor case: parallel tank with a noisy stand-in for the pair
* rloss is the tank's whole loss. ractive makes the noise of 500 ohm and gactive cancels its loss,
* as the running pair does, so F is (1/1000 + 1/500) / (1/1000) = 3 at the port.
iin 0 tank dc 0 ac 1
rloss tank 0 1k
ltank tank 0 10n
ctank tank 0 2.533p
ractive tank 0 500
gactive tank 0 tank 0 -2m
.control
set num_threads=1
set numdgt=10
set filetype=ascii
ac lin 2001 0.8g 1.2g
let magnitude = mag(v(tank))
let phase = cph(v(tank))
wrdata noise_tank_ac.txt magnitude phase
noise v(tank) iin lin 1 1g 1g 1
setplot noise1
print all > noise_tank_print.txt
noise v(tank) iin dec 5 10meg 10g 1
setplot noise2
write noise_tank_sweep.txt all
.endc
.end
