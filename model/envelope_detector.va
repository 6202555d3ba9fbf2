// Square-law envelope detector model, driven by the EMF amplitude of a 50 ohm source.

`include "constants.vams"
`include "disciplines.vams"

module envelope_detector_model(env, out, vref, vss);
    inout env, out, vref, vss;
    electrical env, out, vref, vss;
    electrical settled;

    // CARRIER AND GATE DRIVE
    parameter real fin = 3.3e9 from (0:inf);        // carrier, Hz
    parameter real drive_peak = 3.0 from (0:inf);   // |inp - inn| per volt of EMF at resonance
    parameter real drive_f0 = 3.3e9 from (0:inf);   // resonance, Hz
    parameter real drive_q = 2.0 from [0:inf);
    parameter real drive_tilt = 0.0;                // exponent of f/f0 on the drive
    parameter real drive_cal = 1.0 from (0:inf);    // transient over AC drive

    // RECTIFIER
    parameter real conv_gain = -1.0;                // A - B per volt squared of gate drive
    parameter real conv_knee = 0.2 from (0:inf);    // gate drive where the square law bends over, V
    parameter real conv_order = 2.0 from [1:inf);   // sharpness of that bend

    // DIFFERENCE AMPLIFIER
    parameter real chain_gain = -6.0;               // out per volt of A - B
    parameter real out_swing = 1.0 from (0:inf);    // largest rise above the baseline, V
    parameter real out_order = 2.0 from [1:inf);    // sharpness of the clip
    parameter real tau = 0.5e-6 from (0:inf);       // output time constant, s
    parameter real vref_dc = 0.4;                   // V
    parameter real offset = 0.0;                    // out - vref with no RF, V

    // OUTPUT NOISE
    parameter real noise_white = 0.0 from [0:inf);  // plateau at out, V^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf);// 1/f coefficient at out, V^2

    real detuning, drive, squared, rectified, linear, ratio, target;

    analog begin
        detuning = fin / drive_f0 - drive_f0 / fin;
        drive = drive_cal * drive_peak * pow(fin / drive_f0, drive_tilt) * V(env, vss)
            / sqrt(1.0 + pow(drive_q * detuning, 2));

        // A - B saturates at conv_gain * conv_knee^2. Both bends are written both ways round
        // their knees, so that no power overflows at a high order.
        squared = pow(drive / conv_knee, 2);
        if (squared < 1.0)
            rectified = conv_gain * conv_knee * conv_knee * squared / pow(1.0 + pow(squared, conv_order), 1.0 / conv_order);
        else
            rectified = conv_gain * conv_knee * conv_knee / pow(1.0 + pow(squared, -conv_order), 1.0 / conv_order);

        linear = chain_gain * rectified;
        ratio = abs(linear) / out_swing;
        if (ratio < 1.0)
            target = linear / pow(1.0 + pow(ratio, out_order), 1.0 / out_order);
        else
            target = linear / (ratio * pow(1.0 + pow(ratio, -out_order), 1.0 / out_order));

        // The pole sits on a unit conductance, so a noise current in A^2/Hz reaches out as V^2/Hz
        // shaped by the same time constant as the signal.
        I(settled, vss) <+ V(settled, vss) - target;
        I(settled, vss) <+ ddt(tau * V(settled, vss));
        I(settled, vss) <+ white_noise(noise_white, "white");
        I(settled, vss) <+ flicker_noise(noise_flicker, 1.0, "flicker");

        V(vref, vss) <+ vref_dc;
        V(out, vref) <+ offset + V(settled, vss);
    end
endmodule
