// The loop linearised at one band and N: open-loop gain, bandwidth, margin, phase noise by source.
#pragma once

#include <cmath>
#include <complex>
#include <string>
#include <vector>

#include "filter.hpp"
#include "params.hpp"

namespace grain {

struct LinearLoop {
    FilterValues filter;
    double kpd;       // A per rad of reference phase
    double kvco;      // Hz/V at the ring
    double ratio;     // N
    double delay;     // s: half a reference period of sampling plus the divider
    double reference = 100e6;
    double control_pole = INFINITY;  // Hz, lowest pole of the oscillator's control path; none by default

    std::complex<double> open_loop(double f) const;
    double crossover_hz() const;
    double phase_margin_deg() const;
    double bandwidth_hz() const;  // closed-loop -3 dB
};

// charge slope of the packet table around the locked offset, as a pump gain in A/rad
double pump_gain(const PumpValues& pump, double& locked_offset);

// charge per cycle is zero at the locked offset; its slope there is the PFD-pump gain in A
double packet_slope(const PumpValues& pump, double locked_offset);

struct NoiseShare {
    std::string source;
    double rad2;  // integrated 10 kHz to 50 MHz at the output
};

struct NoiseInputs {
    NoiseSources sources;
    double f_out;      // Hz
    double sensitivity;  // d ln f / d ln I of the ring at this point
    double pump_on;    // s a cycle during which the pump's noise flows
};

// phase noise of every source at the output, integrated from 10 kHz to 50 MHz (an estimate from
// .noise and the ring's impulse sensitivity, not a noise simulation of the loop)
std::vector<NoiseShare> integrated_noise(const LinearLoop& loop, const NoiseInputs& in);
double output_psd(const LinearLoop& loop, const NoiseInputs& in, double f, const std::string& source);

double jitter_ps(const std::vector<NoiseShare>& shares, double f_out);

}  // namespace grain
