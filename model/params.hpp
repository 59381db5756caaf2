// Loop parameters measured at one corner: blocks.txt, loop_blocks.txt and noise.txt.
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "curve.hpp"

namespace grain {

// "key value ..." lines, # comments; every key once
class KeyFile {
public:
    static KeyFile read(const std::string& path);
    static KeyFile parse(const std::string& text, const std::string& origin);

    const std::vector<double>& values(const std::string& key) const;
    double value(const std::string& key) const;
    std::string word(const std::string& key) const;
    bool has(const std::string& key) const { return entries_.count(key) > 0; }

private:
    std::string origin_;
    std::map<std::string, std::vector<std::string>> entries_;
    std::map<std::string, std::vector<double>> numbers_;
};

struct FilterValues {
    double r;   // ohm
    double c1;  // F, in series with r
    double c2;  // F, across vcp
};

struct PumpValues {
    Curve up;              // A into vcp against vcp, UP alone on
    Curve down;            // A out of vcp, DN alone on
    double reset;          // s, UP and DN width for aligned edges
    double width_gain_plus;   // width difference over edge offset, reference leading
    double width_gain_minus;  // same, feedback leading
    double packet_vcp;     // V
    Curve packet;          // C into vcp in one cycle against t(fb) - t(ref)
    double memory_fraction;  // share of a packet's charge that the cycles after it lose
    double memory_time;      // s, over which that loss decays
};

struct PresetValues {
    double v;  // Thevenin voltage at vcp
    double r;  // ohm
};

// The loop part, measured by both the model and the lock bench
struct LoopBlocks {
    std::string corner;
    double vdd;
    FilterValues filter;
    PumpValues pump;
    PresetValues preset;
};

struct BandCurves {
    std::array<Curve, 8> band;  // Hz against vcp
    double frequency(int band_code, double vcp) const;
    double slope(int band_code, double vcp) const;
};

// Everything the model bench measures
struct Blocks {
    LoopBlocks loop;
    BandCurves curves;
    double divider_delay;  // s, ring edge to fb at the PFD pin
    double fb_rise;        // s
    double control_pole;   // Hz, lowest pole of the oscillator's control path
};

struct NoiseSources {
    int band;
    double vcp;
    double f0;
    double ring_isf_rms, ring_isf_dc, ring_qmax;
    double ring_y_white, ring_y_corner;      // fractional frequency, 1/Hz and Hz
    double v2i_current, v2i_di_dv;           // A, A/V
    double v2i_irel_white, v2i_irel_corner;  // relative current, 1/Hz and Hz
    double tail_irel_white, tail_irel_corner;
    double pump_i_white, pump_i_corner;      // A^2/Hz, Hz
    double filter_r_v2;                      // V^2/Hz
    double divider_jitter;                   // s rms a fb edge
};

LoopBlocks loop_blocks_from(const KeyFile& file);
Blocks blocks_from(const KeyFile& file);
NoiseSources noise_from(const KeyFile& file);

// band curves of the vco bench's committed tables: "band vcp_v f_hz" rows
BandCurves read_band_table(const std::string& path);

}  // namespace grain
