// Slicer bank layout: the devices of spice/slicer_bank.spice in rows, wired on Metal2 to Metal5
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <gdstk/gdstk.hpp>

#include "devices.hpp"

// Electromigration, from the kit's process specification (maximum current densities, 11 years at
// 105 C): Metal2 to Metal5 carry 2 mA per um of width, Via2 and Via3 0.4 mA each. The block draws
// about 9.9 mA from vcc, nearly all through the loads and out through the tails. A band's loads and
// tails carry up to 5.6 mA, fed from both edges, so the vcc tracks of the rows with loads and the
// vss tracks above the tails are 2.5 um wide, and each of the two vcc and two vss edge trunks,
// 4.5 um wide, can carry the whole block's current. The other supply tracks carry under 1.1 mA and
// are 1 um wide. Every other net carries 1.1 mA at most and gets 0.8 um tracks with two rows of
// vias, except d_p and d_n, whose load parts carry 1 mA at most and fit 0.5 um tracks with a
// square landing under each wide stub, and the preamplifier's tail and common-mode nets, which
// carry its whole 2 mA, get 1.2 um with nine Via3 where they meet their trunks. bias_tail only
// drives gates, and is drawn as such a net. Nets of 0.1 mA at most, most of them into bases and
// gates only, get 0.4 um tracks.
constexpr double supply_track = 2.5;
constexpr double supply_branch = 1.0;
constexpr double supply_trunk = 4.5;
constexpr double signal_track = 0.8;
constexpr double light_track = 0.4;
constexpr double heavy_track = 1.2;
constexpr double output_track = 0.5;
constexpr double quiet_space = 1.2;
constexpr double trunk_space = 1.2;
constexpr double supply_space = 0.6;
constexpr double metal_space = 0.3;
constexpr double line_space = 0.6;
constexpr double track_gap = 0.6;
constexpr double channel_margin = 0.5;
constexpr double via_size = 0.19;
constexpr double via_space = 0.22;
constexpr double via_array_space = 0.29;

constexpr double half_turn = 3.14159265358979323846;

constexpr uint32_t metal2 = 10, via2 = 29, metal3 = 30, via3 = 49, metal4 = 50, via4 = 66, metal5 = 67;
constexpr uint32_t pin_type = 2, label_type = 25;

using Nets = std::map<std::string, std::string>;

struct Instance {
    std::string name;
    Device device;
    Nets nets;
    bool mirrored = false;
    double gap = 0;  // empty space on its left
    double x = 0, y = 0;
};

using Group = std::vector<Instance>;

static bool is_supply(const std::string& net) { return net == "vcc" || net == "vss"; }

static bool on_metal5(const std::string& net) { return net == "ck_p" || net == "ck_n"; }

static bool is_data(const std::string& net) {
    for (const char* prefix : {"d_", "a_", "me_", "mo_", "so_", "mr_"})
        if (net.rfind(prefix, 0) == 0) return true;
    return false;
}

static bool is_quiet(const std::string& net) {
    return net == "ck_p" || net == "ck_n" || net == "in_p" || net == "in_n";
}

// The other side of a differential net, or nothing
static std::string partner(const std::string& net) {
    size_t n = net.size();
    if (n < 3 || net[n - 2] != '_' || (net[n - 1] != 'p' && net[n - 1] != 'n')) return "";
    return net.substr(0, n - 1) + (net[n - 1] == 'p' ? "n" : "p");
}

// The preamplifier's outputs load it more than any other wiring, so their lines come first in
// each channel and keep a quiet space from their neighbours
static bool is_preamplifier_output(const std::string& net) { return net == "d_p" || net == "d_n"; }

static double track_width(const std::string& net) {
    static const std::set<std::string> light = {"ck_p", "ck_n", "clk_p", "clk_n", "in_p", "in_n", "vdd",
                                                "xpreamp.dac_gate", "xpreamp.dac_pmos"};
    if (is_supply(net)) return supply_track;
    if (is_preamplifier_output(net)) return output_track;
    if (net == "xamp.tail" || net == "xamp.common") return heavy_track;
    if (light.count(net) || net.rfind("threshold", 0) == 0 || net.rfind("xpreamp.code_n", 0) == 0) return light_track;
    return signal_track;
}

static bool is_spaced(const std::string& net) { return is_quiet(net) || is_preamplifier_output(net); }

// Trunks are as wide as their tracks, but those of d_p and d_n feed the collectors of the highest
// input row, up to 0.67 mA, and take two Via3 at each track
static double trunk_width(const std::string& net) {
    return is_preamplifier_output(net) ? signal_track : track_width(net);
}

static void rect(gdstk::Cell* cell, double x0, double y0, double x1, double y1, uint32_t layer, uint32_t type = 0) {
    auto* polygon = (gdstk::Polygon*)gdstk::allocate_clear(sizeof(gdstk::Polygon));
    *polygon = gdstk::rectangle({x0, y0}, {x1, y1}, gdstk::make_tag(layer, type));
    cell->polygon_array.append(polygon);
}

// Vias over the overlap of two wires, 0.05 um inside it where that leaves room
static void vias(gdstk::Cell* cell, double x0, double y0, double x1, double y1, uint32_t layer) {
    auto fit = [](double lo, double hi, double space, std::vector<double>& at) {
        double margin = hi - lo >= via_size + 0.1 ? 0.05 : 0.005;
        double room = hi - lo - 2 * margin;
        int count = std::max(1, (int)std::floor((room + space) / (via_size + space) + 1e-9));
        double start = std::ceil(((lo + hi) / 2 - (count * via_size + (count - 1) * space) / 2) * 200 - 1e-6) / 200;
        for (int i = 0; i < count; i++) at.push_back(std::round((start + i * (via_size + space)) * 200) / 200);
    };
    std::vector<double> xs, ys;
    fit(x0, x1, via_space, xs);
    fit(y0, y1, via_space, ys);
    if (xs.size() > 3 && ys.size() > 3) {
        xs.clear();
        ys.clear();
        fit(x0, x1, via_array_space, xs);
        fit(y0, y1, via_array_space, ys);
    }
    for (double x : xs)
        for (double y : ys) rect(cell, x, y, x + via_size, y + via_size, layer);
}

static void port(gdstk::Cell* cell, const std::string& text, double x0, double y0, double x1, double y1,
                 uint32_t layer) {
    rect(cell, x0, y0, x1, y1, layer, pin_type);
    auto* text_label = (gdstk::Label*)gdstk::allocate_clear(sizeof(gdstk::Label));
    text_label->init(text.c_str());
    text_label->tag = gdstk::make_tag(layer, label_type);
    text_label->origin = {snap((x0 + x1) / 2), snap((y0 + y1) / 2)};
    cell->label_array.append(text_label);
}

// Devices

static Instance npn(const std::string& name, const std::string& c, const std::string& b, const std::string& e,
                    bool mirrored = false) {
    return {name, npn13g2(), {{"c", c}, {"b", b}, {"e", e}}, mirrored};
}

static Instance npn_hv(const std::string& name, const std::string& c, const std::string& b, const std::string& e,
                       bool mirrored = false) {
    return {name, npn13g2v(), {{"c", c}, {"b", b}, {"e", e}}, mirrored};
}

static Instance transistor(const std::string& name, Oxide oxide, Channel channel, const std::string& d,
                           const std::string& g, const std::string& s, const std::string& b, double w_finger,
                           double l, int fingers, bool mirrored = false) {
    return {name, mos(oxide, channel, w_finger, l, fingers), {{"d", d}, {"g", g}, {"s", s}, {"b", b}}, mirrored};
}

// hv NMOS tail of w=10u l=1u ng=2 and the given m
static Instance tail(const std::string& name, const std::string& d, int m, bool mirrored = false) {
    return transistor(name, Oxide::hv, Channel::n, d, "bias_tail", "vss", "vss", 5.0, 1.0, 2 * m, mirrored);
}

static Instance resistor(const std::string& name, const std::string& p, const std::string& m, double w, double l,
                         bool mirrored = false) {
    return {name, rppd(w, l), {{"p", p}, {"m", m}}, mirrored};
}

static Instance capacitor(const std::string& name, const std::string& top, const std::string& bottom, double w,
                          double l, bool mirrored = false) {
    return {name, cmim(w, l), {{"top", top}, {"bottom", bottom}}, mirrored};
}

// npn rows get a substrate tie at each end
static Group tied(Group devices) {
    double height = 0;
    for (auto& d : devices) height = std::max(height, d.device.height);
    static int count = 0;
    Group row{{"tap" + std::to_string(count++), ptap(height), {{"t", "vss"}}}};
    row.insert(row.end(), devices.begin(), devices.end());
    row.push_back({"tap" + std::to_string(count++), ptap(height), {{"t", "vss"}}});
    return row;
}

// Band rows, bottom to top
enum { tails, clocks, pairs, pairs_upper, caps, band_rows };
constexpr double spine_gap = 3.0;
constexpr double clock_offset = 3.5;
constexpr double clock_lift = 4.0;
constexpr double input_offset = 10.6;
constexpr double input_pitch = 2.9;
constexpr double bias_offset = 31.0;
constexpr double neutral_width = 1.14, neutral_length = 1.145;
using Column = std::vector<Group>;

// A latch: clock pair and hold pair in one row under the ck lines, the clock pair at the left end so
// that it faces the clock spine, then the track pair between its two neutralizing capacitors, and
// the loads in a row of their own, or beside the hold pair where the band has room. Each pair is
// mirrored about its own centre.
static Column latch(const std::string& x, const std::string& d_p, const std::string& d_n, const std::string& ck_on,
                    const std::string& ck_off, const std::string& q_p, const std::string& q_n, double width,
                    double length, int units, bool wide = false) {
    auto local = [&](const char* net) { return x + "." + net; };
    Column column(band_rows);
    column[tails] = {tail(x + ".xmtail", local("tail"), units)};
    column[clocks] = tied({npn(x + ".xqclock_on", local("track"), ck_on, local("tail")),
                           npn(x + ".xqclock_off", local("hold"), ck_off, local("tail"), true),
                           npn(x + ".xqhold_p", q_n, q_p, local("hold")),
                           npn(x + ".xqhold_n", q_p, q_n, local("hold"), true)});
    column[pairs] = tied({capacitor(x + ".xcneutral_p", d_p, q_p, neutral_width, neutral_length),
                          npn(x + ".xqtrack_p", q_n, d_p, local("track")),
                          npn(x + ".xqtrack_n", q_p, d_n, local("track"), true),
                          capacitor(x + ".xcneutral_n", d_n, q_n, neutral_width, neutral_length, true)});
    column[pairs_upper] = {resistor(x + ".xrload_p", "vcc", q_p, width, length),
                           resistor(x + ".xrload_n", "vcc", q_n, width, length, true)};
    if (wide) {
        auto& row = column[clocks];
        row.insert(row.begin() + 3, column[pairs_upper][0]);
        row.insert(row.end() - 1, column[pairs_upper][1]);
        column[pairs_upper].clear();
    }
    return column;
}

// A master: as the latch, with its 177 ohm loads beside the first track row and its 2 + 2 track
// devices crossed over two rows. A swapped master draws its n side where the other draws its p
// side, so that the odd master, mirrored, is the even master's mirror image about the clock spine
// and d_p and d_n still reach both masters over alike lengths.
static Column front(const std::string& x, const std::string& d_p, const std::string& d_n, const std::string& ck_on,
                    const std::string& ck_off, const std::string& q_p, const std::string& q_n, bool swapped = false) {
    auto local = [&](const char* net) { return x + "." + net; };
    std::string first = swapped ? "n" : "p", second = swapped ? "p" : "n";
    auto d = [&](const std::string& side) { return side == "p" ? d_p : d_n; };
    auto q = [&](const std::string& side) { return side == "p" ? q_p : q_n; };
    auto q_other = [&](const std::string& side) { return side == "p" ? q_n : q_p; };
    auto track = [&](const std::string& side, const char* index, bool mirrored) {
        return npn(x + ".xqtrack_" + side + index, q_other(side), d(side), local("track"), mirrored);
    };
    auto neutral = [&](const std::string& side, const char* index, bool mirrored) {
        return capacitor(x + ".xcneutral_" + side + index, d(side), q(side), neutral_width, neutral_length, mirrored);
    };
    auto hold = [&](const std::string& side, bool mirrored) {
        return npn(x + ".xqhold_" + side, q_other(side), q(side), local("hold"), mirrored);
    };
    Column column = latch(x, d_p, d_n, ck_on, ck_off, q_p, q_n, 2.0, 1.1, 11);
    column[clocks] = tied({npn(x + ".xqclock_on", local("track"), ck_on, local("tail")),
                           npn(x + ".xqclock_off", local("hold"), ck_off, local("tail"), true), hold(first, false),
                           hold(second, true)});
    column[pairs] = tied({resistor(x + ".xrload_" + first, "vcc", q(first), 2.0, 1.1), neutral(first, "1", false),
                          track(first, "1", false), track(second, "1", true), neutral(second, "1", true),
                          resistor(x + ".xrload_" + second, "vcc", q(second), 2.0, 1.1, true)});
    column[pairs_upper] = tied({track(first, "2", false), neutral(first, "2", false), neutral(second, "2", true),
                                track(second, "2", true)});
    return column;
}

// Data preamplifier. The 6 + 6 input devices are common-centroid over three rows of four
// (pnnp, nppn, pnnp), as wide as a latch.
static Column amplifier() {
    Column column(band_rows);
    // The 2 mA tail is two cells of ten 10 um fingers, each within its drain stub's 1.4 mA, so that
    // it fits under the input rows with two of the three common-mode resistors. The third stands at
    // the end of the highest input row.
    auto half_tail = [](const std::string& name, bool mirrored) {
        return transistor(name, Oxide::hv, Channel::n, "xamp.tail", "bias_tail", "vss", "vss", 10.0, 1.0, 10, mirrored);
    };
    column[tails] = {half_tail("xamp.xmtail_0", false), resistor("xamp.xrcommon_0", "vcc", "xamp.common", 2.0, 3.2),
                     resistor("xamp.xrcommon_1", "vcc", "xamp.common", 2.0, 3.2, true),
                     half_tail("xamp.xmtail_1", true)};
    const char* pattern[] = {"pnnp", "nppn", "pnnp"};
    int count_p = 0, count_n = 0, line = 0;
    for (int row : {clocks, pairs, pairs_upper}) {
        Group devices;
        for (int i = 0; i < 4; i++) {
            bool p = pattern[line][i] == 'p', mirrored = i >= 2;
            std::string index = std::to_string(p ? ++count_p : ++count_n);
            if (p) devices.push_back(npn("xamp.xqin_p" + index, "d_n", "in_p", "xamp.tail", mirrored));
            else devices.push_back(npn("xamp.xqin_n" + index, "d_p", "in_n", "xamp.tail", mirrored));
        }
        // one part of each load in each of the two lower rows
        if (row == pairs_upper || row == pairs) {
            std::string part = row == pairs_upper ? "_0" : "_1";
            devices.insert(devices.begin(), resistor("xamp.xrload_p" + part, "xamp.common", "d_p", 2.0, 1.25));
            devices.push_back(resistor("xamp.xrload_n" + part, "xamp.common", "d_n", 2.0, 1.25, true));
        }
        column[row] = tied(devices);
        if (row == clocks) column[row].push_back(resistor("xamp.xrcommon_2", "vcc", "xamp.common", 2.0, 3.2));
        line++;
    }
    return column;
}

// Clock level shift in one row, the clock spine through its middle. The cmim cells sit at the ends,
// because no trunk may cross them.
static Column clock_driver() {
    Column column(band_rows);
    auto side = [](Group half) {
        Group devices = tied({half[2], half[3]});
        devices.insert(devices.begin(), half[1]);
        devices.insert(devices.begin(), half[0]);
        return devices;
    };
    Group left = side({tail("xmshift_p", "ck_p", 3), capacitor("xcshift_p", "follow_p", "ck_p", 14.0, 14.0),
                       npn("xqshift_p", "vcc", "clk_p", "follow_p"),
                       resistor("xrshift_p", "follow_p", "ck_p", 1.0, 3.6)});
    Group right = side({tail("xmshift_n", "ck_n", 3), capacitor("xcshift_n", "follow_n", "ck_n", 14.0, 14.0),
                        npn("xqshift_n", "vcc", "clk_n", "follow_n"),
                        resistor("xrshift_n", "follow_n", "ck_n", 1.0, 3.6)});
    Group row = left;
    for (auto it = right.rbegin(); it != right.rend(); ++it) {
        row.push_back(*it);
        row.back().mirrored = true;
    }
    row[left.size()].gap = spine_gap;
    column[caps] = row;
    return column;
}

// The same column seen in a mirror, for the left of the spine
static Column mirror(Column column) {
    for (auto& group : column) {
        std::reverse(group.begin(), group.end());
        for (auto& instance : group) instance.mirrored = !instance.mirrored;
    }
    return column;
}

// Error preamplifier core: degenerated pair and cascodes
static Column error_amplifier() {
    const std::string x = "xpreamp.";
    Column column(band_rows);
    column[tails] = {tail(x + "xmtail_p", x + "emit_p", 2),
                     transistor(x + "xmref_sink", Oxide::hv, Channel::n, x + "dac_pmos", "bias_tail", "vss", "vss",
                                5.0, 1.0, 2),
                     tail(x + "xmtail_n", x + "emit_n", 2, true)};
    column[clocks] = tied({npn(x + "xqin_p", "a_n", "in_p", x + "emit_p"),
                           npn(x + "xqin_n", "a_p", "in_n", x + "emit_n", true)});
    // Each load stands at the far end from its cascode, so that a_p and a_n run alike lengths to
    // the error master
    column[pairs] = tied({resistor(x + "xrload_n", x + "common", "a_n", 1.0, 2.06),
                          npn_hv(x + "xqcasc_p", "a_p", x + "dac_pmos", x + "sum_p"),
                          npn_hv(x + "xqcasc_n", "a_n", x + "dac_pmos", x + "sum_n", true),
                          resistor(x + "xrload_p", x + "common", "a_p", 1.0, 2.06, true)});
    column[caps] = {capacitor(x + "xcdac_gate", x + "dac_gate", "vss", 10.0, 10.0),
                    resistor(x + "xrcommon", "vcc", x + "common", 2.0, 1.3),
                    resistor(x + "xrdegen", x + "emit_p", x + "emit_n", 1.0, 9.4)};
    return column;
}

static double width_of(const Group& group);

// Threshold DAC rows above the bands, folded to the given width: the hv units into sum_p, those into
// sum_n with the reference diode, then the hv switches and the lv code inverters, then the reference
// mirror. Long devices are split into parallel parts of at most 16 fingers.
static std::vector<Group> dac(double width) {
    const std::string x = "xpreamp.";
    std::vector<Group> sets(4);
    auto split = [&](Group& set, const std::string& name, const std::string& d, const std::string& g,
                     const std::string& source, double w_finger, double l, int fingers) {
        int parts = (fingers + 15) / 16;
        for (int part = 0; part < parts; part++) {
            int count = fingers / parts + (part < fingers % parts ? 1 : 0);
            std::string suffix = parts > 1 ? "_" + std::to_string(part) : "";
            set.push_back(transistor(name + suffix, Oxide::hv, Channel::n, d, g, source, "vss", w_finger, l, count));
        }
    };
    auto unit = [&](Group& set, const std::string& name, const std::string& d, const std::string& g,
                    const std::string& source, int fingers) { split(set, name, d, g, source, 1.0, 2.0, fingers); };
    auto switches = [&](const std::string& name, const std::string& d, const std::string& g, int fingers) {
        split(sets[2], name, d, g, "vss", 2.0, 0.45, fingers);
    };
    for (int bit = 5; bit >= 0; bit--) {
        std::string bits = x + "xbit" + std::to_string(bit) + ".";
        int count = 1 << bit;
        unit(sets[0], bits + "xmunit_p", x + "sum_p", x + "dac_gate", bits + "src_p", count);
        unit(sets[1], bits + "xmunit_n", x + "sum_n", x + "dac_gate", bits + "src_n", count);
        switches(bits + "xswitch_p", bits + "src_p", "threshold" + std::to_string(bit), count);
        switches(bits + "xswitch_n", bits + "src_n", x + "code_n" + std::to_string(bit), count);
    }
    unit(sets[0], x + "xmfixed", x + "sum_p", x + "dac_gate", x + "src_fixed", 63);
    unit(sets[1], x + "xmdac_diode", x + "dac_gate", x + "dac_gate", x + "src_ref", 46);
    switches(x + "xswfixed", x + "src_fixed", "vdd", 63);
    switches(x + "xswref", x + "src_ref", "vdd", 46);
    for (int bit = 0; bit < 6; bit++) {
        std::string inverter = x + "xinv" + std::to_string(bit) + ".";
        std::string in = "threshold" + std::to_string(bit), out = x + "code_n" + std::to_string(bit);
        sets[2].push_back(transistor(inverter + "xmn", Oxide::lv, Channel::n, out, in, "vss", "vss", 0.5, 0.13, 1));
        sets[2].push_back(transistor(inverter + "xmp", Oxide::lv, Channel::p, out, in, "vdd", "vdd", 1.0, 0.13, 1));
    }
    sets[3].push_back(transistor(x + "xmref_diode", Oxide::hv, Channel::p, x + "dac_pmos", x + "dac_pmos", "vcc",
                                 "vcc", 5.0, 1.0, 8));
    sets[3].push_back(transistor(x + "xmref_copy", Oxide::hv, Channel::p, x + "dac_gate", x + "dac_pmos", "vcc",
                                 "vcc", 5.0, 1.0, 8, true));

    std::vector<Group> rows;
    for (auto& set : sets) {
        rows.emplace_back();
        for (auto& instance : set) {
            if (!rows.back().empty() && width_of(rows.back()) + instance.device.width > width) rows.emplace_back();
            rows.back().push_back(instance);
        }
    }
    return rows;
}

static double width_of(const Group& group) {
    double width = 0;
    for (auto& instance : group) width += instance.gap + instance.device.width;
    return width;
}

static double height_of(const Group& group) {
    double height = 0;
    for (auto& instance : group) height = std::max(height, instance.device.height);
    return height;
}

// Wiring

struct Track {
    std::string net;
    int row;
    double x0, x1, width;
    double y = 0;       // centre
    double lift = 0;    // of the Metal5 line above y, for the clock lines
};

struct Trunk {
    std::string net;
    double x, width;
    int row0, row1;
    double low = 0, high = 0;
};

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s OUTPUT.gds\n", argv[0]);
        return 2;
    }

    // Two bands of latches with the clock level shift between them. The clock pairs of every latch face
    // the clock spine, which rises through the middle of the level shift over the data preamplifier,
    // so the latches left of it are mirrored, the odd master with its sides swapped. The lower band
    // holds the data samplers with the preamplifier between the two masters, its clock row on top,
    // next to the level shift. The upper band holds the odd retime latch over the odd slave and the
    // error sampler after its preamplifier, its clock row at the bottom.
    struct Band {
        std::vector<Column> columns;
        std::vector<int> order;  // row kinds, bottom to top
        bool centred = false;
    };
    std::vector<Band> bands = {
        {{
             mirror(latch("xodd_slave", "mo_p", "mo_n", "ck_n", "ck_p", "so_p", "so_n", 2.0, 2.3, 6)),
             mirror(front("xodd_master", "d_p", "d_n", "ck_p", "ck_n", "mo_p", "mo_n", true)),
             amplifier(),
             front("xeven_master", "d_p", "d_n", "ck_n", "ck_p", "me_p", "me_n"),
             latch("xeven_slave", "me_p", "me_n", "ck_p", "ck_n", "even_p", "even_n", 1.0, 1.2, 8),
         },
         {tails, pairs_upper, pairs, clocks}},
        {{clock_driver()}, {caps}, true},
        {{
             mirror(latch("xodd_retime", "so_p", "so_n", "ck_p", "ck_n", "odd_p", "odd_n", 1.0, 1.2, 8, true)),
             mirror(error_amplifier()),
             latch("xerror_master", "a_p", "a_n", "ck_n", "ck_p", "mr_p", "mr_n", 2.0, 2.3, 6, true),
             latch("xerror_slave", "mr_p", "mr_n", "ck_p", "ck_n", "error_p", "error_n", 1.0, 1.2, 8, true),
         },
         {clocks, pairs, pairs_upper, tails, caps}},
    };

    // Placement: bands of aligned columns from the left edge, the level shift centred on the
    // preamplifier, then the DAC rows above
    const double edge = 2 * supply_trunk + 2 * metal_space + 1.0;
    std::vector<std::vector<Instance>> rows;
    std::vector<int> row_kind;
    std::vector<double> row_height;
    double inner_right = edge, spine = edge;
    for (auto& band : bands) {
        std::vector<std::vector<Instance>> placed(band_rows);
        std::vector<double> height(band_rows, 0.0);
        double x = band.centred ? spine - width_of(band.columns[0][band.order[0]]) / 2 : edge;
        for (size_t c = 0; c < band.columns.size(); c++) {
            auto& column = band.columns[c];
            double width = 0;
            for (auto& group : column) width = std::max(width, width_of(group));
            width = snap(width + 1.0);
            if (c == 2 && &band == &bands.front()) spine = snap(x + width / 2);
            for (int r = 0; r < band_rows; r++) {
                double at = snap(x + (width - width_of(column[r])) / 2);
                for (auto& instance : column[r]) {
                    instance.x = at += instance.gap;
                    at += instance.device.width;
                    placed[r].push_back(instance);
                }
                height[r] = std::max(height[r], height_of(column[r]));
            }
            x += width;
        }
        inner_right = std::max(inner_right, x);
        for (int r = 0; r < band_rows; r++)
            if (!placed[r].empty() && std::find(band.order.begin(), band.order.end(), r) == band.order.end())
                throw std::runtime_error("a band leaves out a row of its cells");
        for (int r : band.order) {
            if (placed[r].empty()) continue;
            rows.push_back(placed[r]);
            row_kind.push_back(r);
            row_height.push_back(height[r]);
        }
    }
    for (auto& group : dac(inner_right - edge)) {
        double at = edge;
        for (auto& instance : group) {
            instance.x = at += instance.gap;
            at += instance.device.width;
        }
        rows.push_back(group);
        row_kind.push_back(band_rows);
        row_height.push_back(height_of(group));
    }
    const double block_width = snap(inner_right + edge);

    // Terminals by net and row
    struct Pin { double x, width, top; int row; };
    std::map<std::string, std::vector<Pin>> pins;
    std::set<std::string> seen;
    for (size_t r = 0; r < rows.size(); r++)
        for (auto& instance : rows[r]) {
            if (!seen.insert(instance.name).second) throw std::runtime_error("placed twice: " + instance.name);
            std::set<std::string> used;
            for (auto& terminal : instance.device.terminals) {
                auto net = instance.nets.find(terminal.name);
                if (net == instance.nets.end())
                    throw std::runtime_error(instance.name + " has no net for terminal " + terminal.name);
                used.insert(terminal.name);
                double at = instance.mirrored ? instance.device.width - terminal.x : terminal.x;
                pins[net->second].push_back({snap(instance.x + at), terminal.width, instance.device.height, (int)r});
            }
            for (auto& [terminal, net] : instance.nets)
                if (!used.count(terminal)) throw std::runtime_error(instance.name + " has no terminal " + terminal);
        }

    // Trunks: supplies at both edges, every other net spanning rows at an x of its own near its pins
    std::vector<Trunk> trunks;
    int last_row = (int)rows.size() - 1;
    trunks.push_back({"vss", supply_trunk / 2, supply_trunk, 0, last_row});
    trunks.push_back({"vcc", supply_trunk * 1.5 + metal_space, supply_trunk, 0, last_row});
    trunks.push_back({"vss", block_width - supply_trunk / 2, supply_trunk, 0, last_row});
    trunks.push_back({"vcc", block_width - supply_trunk * 1.5 - metal_space, supply_trunk, 0, last_row});
    // Each clock pin rises to Metal5 on a stack of its own, and the clock lines run on Metal5, high
    // above the rows and clear of the Metal3 tracks.
    for (auto& [net, list] : pins)
        if (on_metal5(net))
            for (auto& pin : list) trunks.push_back({net, pin.x, std::max(pin.width, light_track), pin.row, pin.row});
    // MIM cells, which no trunk crosses
    struct Keepout { double x0, x1; int row; };
    std::vector<Keepout> keepouts;
    for (size_t r = 0; r < rows.size(); r++)
        for (auto& instance : rows[r])
            if (instance.nets.count("top"))
                keepouts.push_back({instance.x, instance.x + instance.device.width, (int)r});
    std::vector<std::pair<std::string, std::vector<Pin>*>> spanning;
    for (auto& [net, list] : pins) {
        if (is_supply(net)) continue;
        int row0 = list.front().row, row1 = row0;
        for (auto& pin : list) row0 = std::min(row0, pin.row), row1 = std::max(row1, pin.row);
        if (row0 != row1) spanning.push_back({net, &list});
    }
    std::stable_sort(spanning.begin(), spanning.end(),
                     [](auto& a, auto& b) {
                         auto first = [](const std::string& net) {
                             return net.rfind("ck_", 0) == 0 ? 0 : net.rfind("in_", 0) == 0 ? 1 : 2;
                         };
                         if (first(a.first) != first(b.first)) return first(a.first) < first(b.first);
                         return a.second->size() > b.second->size();
                     });
    for (auto& [net, list] : spanning) {
        std::vector<double> xs;
        int row0 = last_row, row1 = 0;
        for (auto& pin : *list) xs.push_back(pin.x), row0 = std::min(row0, pin.row), row1 = std::max(row1, pin.row);
        std::sort(xs.begin(), xs.end());
        double preferred = xs[xs.size() / 2];
        // clock and input trunks beside the spine
        if (net == "ck_p") preferred = spine - clock_offset;
        if (net == "ck_n") preferred = spine + clock_offset;
        // bias_tail's trunk keeps to the odd side, clear of the data and input trunks at the spine
        if (net == "bias_tail") preferred = spine - bias_offset;
        // The input trunks keep 2.5 um apart, in_n first
        if (net == "in_n") preferred = spine - input_offset;
        if (net == "in_p")
            for (auto& t : trunks)
                if (t.net == "in_n") preferred = t.x + input_pitch;
        auto clear = [&](double at) {
            double half = trunk_width(net) / 2 + trunk_space;
            if (at - half < edge || at + half > block_width - edge) return false;
            for (auto& t : trunks)
                if (t.row0 <= row1 && row0 <= t.row1 && std::abs(t.x - at) < t.width / 2 + half) return false;
            for (auto& k : keepouts)
                if (k.row > row0 && k.row <= row1 && at + half > k.x0 && at - half < k.x1) return false;
            return true;
        };
        double at = preferred;
        for (int step = 0; step < 20000; step++) {
            double candidate = snap(preferred + (step % 2 ? 1 : -1) * ((step + 1) / 2) * 0.1);
            if (clear(candidate)) {
                at = candidate;
                break;
            }
            if (step == 19999) throw std::runtime_error("no room for the trunk of " + net);
        }
        trunks.push_back({net, at, trunk_width(net), row0, row1});
    }

    // Tracks: one per net with pins in the row, supplies across the whole block
    std::vector<std::vector<Track>> channels(rows.size());
    for (auto& [net, list] : pins) {
        std::map<int, Track> by_row;
        for (auto& pin : list) {
            double half = std::max(pin.width / 2, track_width(net) / 2);
            Track fresh{net, pin.row, pin.x, pin.x, track_width(net)};
            auto& track = by_row.try_emplace(pin.row, fresh).first->second;
            track.x0 = std::min(track.x0, pin.x - half);
            track.x1 = std::max(track.x1, pin.x + half);
        }
        for (auto& trunk : trunks)
            if (trunk.net == net)
                for (auto& [row, track] : by_row) {
                    if (row < trunk.row0 || row > trunk.row1) continue;
                    track.x0 = std::min(track.x0, trunk.x - trunk.width / 2);
                    track.x1 = std::max(track.x1, trunk.x + trunk.width / 2);
                }
        for (auto& [row, track] : by_row) {
            bool heavy = (net == "vcc" && (row_kind[row] == pairs || row_kind[row] == pairs_upper)) ||
                         (net == "vss" && row_kind[row] == tails);
            if (is_supply(net)) track = {net, row, 0.0, block_width, heavy ? supply_track : supply_branch};
            channels[row].push_back(track);
        }
    }

    // Channel lines from the row up: the clock lines, the preamplifier outputs, the data nets between
    // latches, the input lines, then the rest, the shared lines by the left-edge rule, and the
    // supplies last, so that the fast nets with the most pins have the shortest stubs. The two sides
    // of a differential net never take neighbouring lines where they overlap, and the clock, input
    // and preamplifier output lines get wider spaces, to keep their coupling low.
    std::vector<double> channel_height(rows.size());
    for (size_t r = 0; r < rows.size(); r++) {
        auto& tracks = channels[r];
        auto rank = [&](const Track& track) {
            const std::string& net = track.net;
            if (is_supply(net)) return 5;
            if (on_metal5(net)) return 0;
            if (is_preamplifier_output(net)) return 1;
            if (is_data(net)) return 2;
            return is_quiet(net) ? 3 : 4;
        };
        std::vector<int> order(tracks.size());
        for (size_t i = 0; i < order.size(); i++) order[i] = (int)i;
        // The two sides of a differential net go in together, from the left end of either, and take
        // turns going first from one channel to the next, so that their stub lengths stay alike.
        std::map<std::string, double> start;
        for (auto& track : tracks) start[track.net] = track.x0;
        auto key = [&](int i) {
            const Track& track = tracks[i];
            std::string other = partner(track.net);
            double left = track.x0;
            bool second = false;
            if (!other.empty() && start.count(other)) {
                left = std::min(left, start[other]);
                bool odd = (r + (on_metal5(track.net) ? 1 : 0)) % 2 == 1;
                second = (track.net.back() == 'p') != odd;
            }
            return std::make_tuple(rank(track), left, other.empty() ? track.net : std::min(track.net, other), second);
        };
        std::sort(order.begin(), order.end(), [&](int a, int b) { return key(a) < key(b); });
        struct Line { double y, width, end; bool shared; std::vector<const Track*> tracks; };
        std::vector<Line> lines;
        auto beside = [&](const Track& track, size_t line) {
            std::string other = partner(track.net);
            if (other.empty() || line >= lines.size()) return false;
            for (auto* t : lines[line].tracks)
                if (t->net == other && t->x0 < track.x1 && track.x0 < t->x1) return true;
            return false;
        };
        double y = channel_margin;
        for (int i : order) {
            auto& track = tracks[i];
            bool shared = rank(track) == 2 || rank(track) == 4;
            size_t line = 0;
            for (; shared && line < lines.size(); line++)
                if (lines[line].shared && lines[line].width == track.width &&
                    lines[line].end + track_gap <= track.x0 && !(line > 0 && beside(track, line - 1)) &&
                    !beside(track, line + 1))
                    break;
            if (!shared || line == lines.size()) {
                if (!lines.empty()) {
                    const std::string& below = lines.back().tracks.back()->net;
                    if (is_preamplifier_output(track.net) && beside(track, lines.size() - 1)) y += 2 * quiet_space;
                    else if (is_spaced(track.net) || is_spaced(below) || beside(track, lines.size() - 1))
                        y += quiet_space;
                    else if (is_supply(track.net) || is_supply(below)) y += supply_space;
                    else y += line_space;
                }
                lines.push_back({y, track.width, track.x1, shared, {}});
                y += track.width;
                line = lines.size() - 1;
            }
            lines[line].end = track.x1;
            lines[line].tracks.push_back(&track);
            track.y = lines[line].y + track.width / 2;
        }
        channel_height[r] = snap(y + channel_margin);

        // Where the two clock lines run side by side, the upper one rises on Metal4 jogs to a Metal5
        // line further up, to keep their coupling low.
        Track *clock_p = nullptr, *clock_n = nullptr;
        for (auto& track : tracks) {
            if (track.net == "ck_p") clock_p = &track;
            if (track.net == "ck_n") clock_n = &track;
        }
        if (clock_p && clock_n && clock_p->x0 < clock_n->x1 && clock_n->x0 < clock_p->x1) {
            Track* upper = clock_p->y > clock_n->y ? clock_p : clock_n;
            Track* lower = upper == clock_p ? clock_n : clock_p;
            upper->lift = snap(lower->y + clock_lift - upper->y);
            channel_height[r] =
                std::max(channel_height[r], snap(upper->y + upper->lift + upper->width / 2 + channel_margin));
        }
    }

    // Row heights and places
    std::vector<double> row_y(rows.size());
    double y = 0;
    for (size_t r = 0; r < rows.size(); r++) {
        row_y[r] = y;
        // Cells sit at the top of their row, so that the stubs of the lower ones stay short
        for (auto& instance : rows[r]) instance.y = snap(y + row_height[r] - instance.device.height);
        y = snap(y + row_height[r] + channel_height[r]);
        for (auto& track : channels[r]) track.y = snap(row_y[r] + row_height[r] + track.y);
    }
    const double block_height = y;

    // Drawing
    gdstk::Library library = {};
    library.init("quillane", 1e-6, 1e-9);
    auto* top = (gdstk::Cell*)gdstk::allocate_clear(sizeof(gdstk::Cell));
    top->init("slicer_bank");

    for (auto& row : rows)
        for (auto& instance : row) {
            auto* reference = (gdstk::Reference*)gdstk::allocate_clear(sizeof(gdstk::Reference));
            reference->init(instance.device.cell);
            if (instance.mirrored) {
                reference->x_reflection = true;
                reference->rotation = half_turn;
                reference->origin = {instance.x + instance.device.width, instance.y};
            } else {
                reference->origin = {instance.x, instance.y};
            }
            top->reference_array.append(reference);
        }

    auto track_of = [&](const std::string& net, int row) -> Track& {
        for (auto& track : channels[row])
            if (track.net == net) return track;
        throw std::runtime_error("no track for " + net);
    };

    // Ports at the block's edge. The supplies' tracks reach both side edges. Every other port but the
    // data and clock inputs runs one of its tracks along its own line to the side edge with the
    // shortest free run. in_p, in_n, clk_p and clk_n keep their labels inside, because a run of 50 to
    // 90 um to an edge would load the input pins and the clock buffer.
    const std::vector<std::string> ports = {"in_p",       "in_n",       "clk_p",      "clk_n",      "even_p",
                                            "even_n",     "odd_p",      "odd_n",      "error_p",    "error_n",
                                            "threshold0", "threshold1", "threshold2", "threshold3", "threshold4",
                                            "threshold5", "vcc",        "vdd",        "vss",        "bias_tail"};
    struct EdgeRun { Track* track; bool left; };
    std::map<std::string, EdgeRun> edge_runs;
    for (auto& name : ports) {
        if (is_supply(name) || name == "in_p" || name == "in_n" || name == "clk_p" || name == "clk_n") continue;
        double best = 1e9;
        for (size_t r = 0; r < channels.size(); r++)
            for (auto& track : channels[r]) {
                if (track.net != name) continue;
                for (bool left : {true, false}) {
                    double x0 = left ? 0.0 : track.x1, x1 = left ? track.x0 : block_width;
                    bool free = true;
                    for (auto& other : channels[r]) {
                        if (other.net == name) continue;
                        double half = other.width / 2 + track.width / 2 + metal_space;
                        if (std::abs(other.y - track.y) >= half) continue;
                        if (on_metal5(other.net)) {
                            for (auto& trunk : trunks) {
                                double reach = trunk.width / 2 + metal_space;
                                if (trunk.net == other.net && trunk.row0 <= (int)r && (int)r <= trunk.row1 &&
                                    trunk.x + reach > x0 && trunk.x - reach < x1)
                                    free = false;
                            }
                        } else if (other.x1 + metal_space > x0 && other.x0 - metal_space < x1) {
                            free = false;
                        }
                    }
                    if (free && x1 - x0 < best) {
                        best = x1 - x0;
                        edge_runs[name] = {&track, left};
                    }
                }
            }
        if (!edge_runs.count(name)) throw std::runtime_error("no free run to the edge for " + name);
        auto& run = edge_runs[name];
        if (run.left) run.track->x0 = 0;
        else run.track->x1 = block_width;
    }

    // A wide stub of d_p or d_n lands on a square of Metal3 as wide as itself, for two rows of Via2
    auto land = [&](const Pin& pin, const Track& track) {
        double x0 = snap(pin.x - pin.width / 2), x1 = snap(pin.x + pin.width / 2);
        double bottom = snap(row_y[pin.row] + row_height[pin.row]), top_edge = snap(track.y + pin.width / 2);
        rect(top, x0, bottom, x1, top_edge, metal2);
        rect(top, x0, snap(track.y - pin.width / 2), x1, top_edge, metal3);
        vias(top, x0, snap(track.y - pin.width / 2), x1, top_edge, via2);
    };

    // Stubs up to their track, with Via2
    for (auto& [net, list] : pins)
        for (auto& pin : list) {
            Track& track = track_of(net, pin.row);
            if (is_preamplifier_output(net) && pin.width > track.width) {
                land(pin, track);
                continue;
            }
            double x0 = snap(pin.x - pin.width / 2), x1 = snap(pin.x + pin.width / 2);
            double bottom = snap(row_y[pin.row] + row_height[pin.row]), top_edge = snap(track.y + track.width / 2);
            rect(top, x0, bottom, x1, top_edge, metal2);
            vias(top, x0, snap(track.y - track.width / 2), x1, top_edge, via2);
        }

    for (auto& channel : channels)
        for (auto& track : channel)
            rect(top, snap(track.x0), snap(track.y + track.lift - track.width / 2), snap(track.x1),
                 snap(track.y + track.lift + track.width / 2), on_metal5(track.net) ? metal5 : metal3);

    // Trunks with Via3 at each of their net's tracks
    for (auto& trunk : trunks) {
        double low = 1e9, high = -1e9;
        double x0 = snap(trunk.x - trunk.width / 2), x1 = snap(trunk.x + trunk.width / 2);
        for (int r = trunk.row0; r <= trunk.row1; r++)
            for (auto& track : channels[r])
                if (track.net == trunk.net) {
                    double y0 = snap(track.y - track.width / 2), y1 = snap(track.y + track.width / 2);
                    low = std::min(low, y0);
                    high = std::max(high, y1);
                    vias(top, x0, y0, x1, y1, via3);
                    if (on_metal5(trunk.net)) {
                        rect(top, x0, y0, x1, y1, metal3);
                        double y4 = snap(y0 + track.lift), y5 = snap(y1 + track.lift);
                        vias(top, x0, y4, x1, y5, via4);
                        low = std::min(low, y4);
                        high = std::max(high, y5);
                    }
                }
        if (low >= high) throw std::runtime_error("trunk without tracks: " + trunk.net);
        rect(top, x0, low, x1, high, metal4);
        trunk.low = low;
        trunk.high = high;
    }

    // Port labels
    for (auto& name : ports) {
        if (is_supply(name)) {
            const Track& track = track_of(name, 0);
            port(top, name, 0, snap(track.y - track.width / 2), 0.8, snap(track.y + track.width / 2), metal3);
        } else if (edge_runs.count(name)) {
            const Track& track = *edge_runs[name].track;
            double x0 = edge_runs[name].left ? 0 : block_width - 0.8;
            port(top, name, snap(x0), snap(track.y - track.width / 2), snap(x0 + 0.8), snap(track.y + track.width / 2),
                 metal3);
        } else {
            bool done = false;
            for (auto& trunk : trunks)
                if (trunk.net == name && !done) {
                    double middle = snap((trunk.low + trunk.high) / 2);
                    port(top, name, snap(trunk.x - trunk.width / 2), middle - 0.4, snap(trunk.x + trunk.width / 2),
                         middle + 0.4, metal4);
                    done = true;
                }
            for (size_t r = 0; r < channels.size() && !done; r++)
                for (auto& track : channels[r])
                    if (track.net == name && !done) {
                        double middle = (track.x0 + track.x1) / 2;
                        port(top, name, snap(std::max(track.x0, middle - 0.4)), snap(track.y - track.width / 2),
                             snap(std::min(track.x1, middle + 0.4)), snap(track.y + track.width / 2), metal3);
                        done = true;
                    }
            if (!done) throw std::runtime_error("port without metal: " + name);
        }
    }

    // Library: the top cell and every cell under it
    library.cell_array.append(top);
    gdstk::Map<gdstk::Cell*> cells = {};
    top->get_dependencies(true, cells);
    for (auto* item = cells.next(nullptr); item; item = cells.next(item)) library.cell_array.append(item->value);
    gdstk::Map<gdstk::RawCell*> raw_cells = {};
    top->get_raw_dependencies(true, raw_cells);
    for (auto* item = raw_cells.next(nullptr); item; item = raw_cells.next(item))
        library.rawcell_array.append(item->value);
    if (library.write_gds(argv[1], 0, nullptr) != gdstk::ErrorCode::NoError) {
        std::fprintf(stderr, "cannot write %s\n", argv[1]);
        return 1;
    }

    for (size_t r = 0; r < rows.size(); r++)
        std::printf("row %zu: %zu cells at y %.2f, %.2f um high, channel %.2f um with %zu tracks\n", r, rows[r].size(),
                    row_y[r], row_height[r], channel_height[r], channels[r].size());
    std::printf("slicer_bank: %.2f x %.2f um = %.0f um2, %zu rows, %zu nets\n", block_width, block_height,
                block_width * block_height, rows.size(), pins.size());
    return 0;
}
