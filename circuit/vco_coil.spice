* ==============================================================================
* vco_coil.spice    Centre-tapped 5 nH differential coil model
* ==============================================================================
* Lumped model of the spiral, which is outside the drawn core and is no kit
* device. Each half is an ideal L with its series loss, and the halves couple
* with k = 0.5, so Ldiff = 2 L (1 + k) = 5.00 nH. The series R gives Q = 12 at
* 2.44 GHz (Rdiff = 2 pi f Ldiff / Q = 6.39 ohm), and Q rises with frequency as
* in a real spiral.
*
* ngspice's devices are silent in a transient, so the coil's own thermal noise
* is added as a seeded random current across its terminals. Its density is
* 4kT/Rp with Rp = Q 2 pi f Ldiff = 920 ohm, held for noise_step, so the
* variance is 4kT/Rp / (2 noise_step). T is fixed at 300 K because a brace
* expression cannot read the simulation temperature; over 0 to 70 C that moves
* sigma by under 8 %. It is the only thing that starts the oscillator, and it
* is a zero-valued source in .op, .ac and .noise. Each new value is a jump
* that the time-step control has to follow, so a 50 ps hold (white up to
* 10 GHz) is used rather than a shorter one, which tripled the step count of
* the wake bench. Note that trrandom with a non-zero delay gives no output
* at all in ngspice 45, so the delay is left at zero.

.subckt vco_coil TANKP TANKN VDD noise_step=50p

* half towards TANKP
L1      TANKP   tapp    1.6667n
R1      tapp    VDD     3.194

* half towards TANKN, wound so that differential current adds flux
R2      VDD     tapn    3.194
L2      tapn    TANKN   1.6667n

* mutual coupling
K12     L1      L2      0.5

* thermal noise in transient
Inoise  TANKP   TANKN   dc 0 trrandom(2 {noise_step} 0 {sqrt(4*1.380649e-23*300/920/(2*noise_step))} 0)

.ends vco_coil
