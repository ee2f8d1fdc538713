// Injection-locked divide-by-2, phase domain

`include "constants.vams"
`include "disciplines.vams"

// theta is the carrier phase less twice the output phase, in radians, held on a
// 1 F node so that OpenVAF integrates it with ddt. phase is the output's phase
// against half the I carrier, in degrees.
module ilfd_adler(theta, phase);
    inout theta, phase;
    electrical theta, phase;

    parameter real fc = 4.88e9 from (0:inf);           // carrier frequency, Hz
    parameter real f0 = 2.44e9 from (0:inf);           // free-running frequency at the fine code, Hz
    parameter real lock_above = 0.04 from (0:1);       // one-sided lock range above f0, fraction of f0
    parameter real lock_below = 0.04 from (0:1);       // one-sided lock range below f0, fraction of f0
    parameter real swing_ratio = 1.6 from (1:2);       // locked to free-running tank swing at zero detuning
    parameter real carrier_phase = 0 from [-360:360];  // injection phase, 180 for the swapped Q carrier, degrees

    real k, w0, dw, lock, q, drive;

    analog begin
        // Injection ratio from the swing at the centre of the lock range, 1 + K
        k = swing_ratio - 1;

        // Free-running frequency and detuning, referred to the carrier
        w0 = `M_TWO_PI * 2 * f0;
        dw = `M_TWO_PI * fc - w0;

        // Tank Q that puts the edge of dw = (w0/2Q) K/sqrt(1 - K^2) at the measured lock range
        lock = (sin(V(theta)) >= 0) ? lock_above : lock_below;
        q = k / (2 * lock * sqrt(1 - k * k));

        // Strong-injection Adler law: dtheta/dt = dw - (w0/2Q) K sin(theta)/(1 + K cos(theta))
        drive = dw - w0 / (2 * q) * k * sin(V(theta)) / (1 + k * cos(V(theta)));
        I(theta) <+ ddt(V(theta));
        I(theta) <+ -drive;

        // Output at half the injection phase
        V(phase) <+ (carrier_phase - V(theta) * 180 / `M_PI) / 2;
    end
endmodule
