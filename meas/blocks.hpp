// Block parameters of the loop model, measured at one corner, and the file that carries them.
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "wave.hpp"

namespace grain {

// FILTER
struct FilterFit {
    double r;   // ohm
    double c1;  // F, in series with r
    double c2;  // F, across the port
};

// Y(f) = jwC2 + jwC1 / (1 + jwRC1)
std::complex<double> filter_admittance(const FilterFit& fit, double frequency);

// least squares on the relative error of Y; throws on a fit without positive elements
FilterFit fit_filter(const std::vector<double>& frequency, const std::vector<std::complex<double>>& admittance);

// largest |Y_fit / Y - 1| over the points
double worst_fit_error(const FilterFit& fit, const std::vector<double>& frequency,
                       const std::vector<std::complex<double>>& admittance);

// An AC run of the filter (columns frequency, y_real, y_imag) fitted on its even points and
// checked on the odd ones
struct FilterRun {
    FilterFit fit;
    double error;     // worst |Y_fit / Y - 1| on the checked points
    size_t fitted;
    size_t checked;
    double from_hz;   // first and last fitted point
    double to_hz;
};

// throws when the checked points miss the fit by more than 1%
FilterRun fit_filter_run(const Table& ac);

// THEVENIN SOURCE
struct Thevenin {
    double v;  // V
    double r;  // ohm
};

// from the currents into the node (i1, i2) with the node forced to v1 and v2
Thevenin thevenin(double v1, double i1, double v2, double i2);

// CHARGE PACKETS
enum class CycleKind { settling = 0, packet = 1, repeat = 2, quiet = 3, train = 4 };

struct PlannedCycle {
    double edge;           // reference source edge, s
    double source_offset;  // fb source edge minus reference source edge, s
    CycleKind kind;
};

// packet_plan.txt: columns edge, offset, kind
std::vector<PlannedCycle> read_packet_plan(const std::string& path);

struct Packet {
    double source_offset;  // s
    double offset;         // t(fb) - t(ref) at the PFD pins, s
    double charge;         // C into vcp over the cycle's window, less the quiescent charge
    double up_width;       // s, at the level
    double dn_width;
};

struct PacketRun {
    std::vector<Packet> packets;  // kind packet, in plan order
    Packet repeat;                // the repeated cycle
    std::vector<std::vector<Packet>> trains;  // runs of consecutive train cycles, in plan order
    double train_period = 0;                  // s, between the cycles of a train
    double quiescent_current;     // A into vcp, mean over the quiet window
};

struct PacketTraces {
    const std::vector<double>& t;
    const std::vector<double>& ref;
    const std::vector<double>& fb;
    const std::vector<double>& up;
    const std::vector<double>& dn;
    const std::vector<double>& current;  // into vcp, A
};

// Each cycle's window opens 'before' ahead of its reference edge and closes 'after' behind it.
// Throws unless every packet, repeat and train cycle holds exactly one edge of ref and fb and one
// UP and one DN pulse, unless the plan has one repeat and one quiet cycle, and unless every train
// runs on one period.
PacketRun measure_packets(const PacketTraces& traces, double level, const std::vector<PlannedCycle>& plan,
                          double before, double after);

// the packet whose source offset is nearest the one asked for, within 1 ps
const Packet& packet_at(const PacketRun& run, double source_offset);

// (UP width - DN width) / offset; the offset's sign picks which width leads
double width_gain(const Packet& packet);

// The pump's memory: every packet takes a share (fraction) of its own charge from the cycles
// that follow, decaying by a factor a each period. In a train of equal packets q1, q2, ... the
// k-th then falls short of the first by q1 fraction (a + a^2 + ... + a^(k-1)). Fitted to every
// train, each on its own first packet, by least squares. Throws unless each train holds three
// packets or more, or where the fit leaves fraction outside 0 to 0.5 or a outside 0.01 to 0.99.
// A fraction below 1e-4 is given as 0, with the period as its time.
struct PumpMemory {
    double fraction;
    double time;  // s, -period / ln a
};
PumpMemory pump_memory(const std::vector<std::vector<Packet>>& trains, double period);

// Charge per cycle against the offset, from a packet table in rising offset: the slope between
// -10 and +10 ps, and the smaller of the slopes between 150 ps and the table's end on either
// side, which must reach 295 ps. Throws on a table out of order, too short, or whose charge does
// not rise with the offset.
struct ChargeGain {
    double near;   // A
    double far;    // A
    double ratio;  // near / far
};
ChargeGain charge_gain(const std::vector<double>& offsets, const std::vector<double>& charges);

// PARAMETER FILE
// One key a line with one or more numbers, '#' comments; the corner line holds a name.
struct Parameter {
    std::string key;
    std::vector<double> values;
};

struct ParameterSet {
    std::string corner;  // empty when the part has no corner line
    std::vector<Parameter> entries;
    std::vector<std::string> comments;

    const std::vector<double>& at(const std::string& key) const;
    double one(const std::string& key) const;
};

const std::vector<std::string>& loop_keys();     // corner to preset_r_ohm
const std::vector<std::string>& curve_keys();    // band_vcp_v to band_hz_7
const std::vector<std::string>& divider_keys();  // divider_delay_s and fb_rise_s
const std::vector<std::string>& control_keys();  // control_pole_hz

// reads a part or the whole file and checks its keys, their order, counts and values
ParameterSet read_parameters(const std::string& path, const std::vector<std::string>& keys);

// throws on any key out of place, a count that does not match or a value out of its range
void check_parameters(const ParameterSet& set, const std::vector<std::string>& keys);

void write_parameters(const std::string& path, const ParameterSet& set);

// every key of blocks.txt, the loop part first
std::vector<std::string> block_keys();

// the filter's three entries of a set, replaced by a fit; throws when the set lacks one
void replace_filter(ParameterSet& set, const FilterFit& fit);

// DIVIDER
struct DividerDelay {
    double delay;       // s, mean over the fb edges
    double spread;      // s, largest minus smallest
    double rise;        // s, mean 10-90% rise of fb
    int edges;
};

// For each rising fb edge after 'settle': the last rising pre_clk edge before it, the last
// rising zero crossing of the prescaler output before that, and the last rising zero crossing
// of the input before that. The delay runs from that input crossing to fb at mid-supply. The
// counters clock on the rising pre_clk edge and cml2cmos does not invert, so the chain holds
// while each stage is faster than one period of its input.
DividerDelay divider_delay(const Table& table, double settle, size_t min_edges);

}  // namespace grain
