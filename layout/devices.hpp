// Device cells of the slicer bank on IHP SG13G2, drawn to the kit's layout rules
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <gdstk/gdstk.hpp>

// A cell spans [0, width] x [0, height]. Each terminal is a Metal2 stub centred on x that ends at
// the top edge. Every layer keeps half its spacing rule inside the left, right and bottom edges.
struct Terminal {
    std::string name;
    double x;
    double width;
};

struct Device {
    gdstk::Cell* cell;
    double width, height;
    std::vector<Terminal> terminals;
};

enum class Oxide { lv, hv };
enum class Channel { n, p };

namespace devices {

struct Layer {
    uint32_t number, type;
};

namespace layers {
constexpr Layer activ{1, 0}, gatpoly{5, 0}, cont{6, 0}, metal1{8, 0}, metal2{10, 0}, psd{14, 0}, via1{19, 0},
    salblock{28, 0}, via2{29, 0}, metal3{30, 0}, nwell{31, 0}, mim{36, 0}, substrate{40, 0}, thickgateox{44, 0},
    via3{49, 0}, metal4{50, 0}, heattrans{51, 0}, heatres{52, 0}, via4{66, 0}, metal5{67, 0},
    extblock{111, 0}, topvia1{125, 0}, topmetal1{126, 0}, polyres{128, 0}, vmim{129, 0};
constexpr Layer metals[] = {{0, 0}, metal1, metal2, metal3, metal4, metal5, topmetal1};
constexpr Layer vias[] = {{0, 0}, via1, via2, via3, via4, topvia1};
constexpr uint32_t label_type = 25;
}  // namespace layers

// Electromigration, from the kit's process specification (11 years at 105 C): Metal1 carries
// 1 mA per um of width (0.36 mA below 0.36 um), Metal2 to Metal5 2 mA per um (0.6 mA below
// 0.3 um), a contact 0.3 mA and Via1 to Via4 0.4 mA each. Tail and supply terminals carry up to
// 0.8 mA, so they are 0.7 um stubs on two by two vias and 0.8 um Metal1 buses fed at the middle.
constexpr double power_stub = 0.7;
constexpr double signal_stub = 0.3;
constexpr double stub_space = 0.3;
constexpr double bus = 0.8;
constexpr double metal_margin = 0.15;

inline double snap(double value) { return std::round(value * 200.0) / 200.0; }

inline void box(gdstk::Cell* cell, Layer layer, double x0, double y0, double x1, double y1) {
    auto* polygon = (gdstk::Polygon*)gdstk::allocate_clear(sizeof(gdstk::Polygon));
    *polygon = gdstk::rectangle({snap(x0), snap(y0)}, {snap(x1), snap(y1)}, gdstk::make_tag(layer.number, layer.type));
    cell->polygon_array.append(polygon);
}

inline void text(gdstk::Cell* cell, Layer layer, const std::string& words, double x, double y) {
    auto* label = (gdstk::Label*)gdstk::allocate_clear(sizeof(gdstk::Label));
    label->init(words.c_str());
    label->tag = gdstk::make_tag(layer.number, layer.type);
    label->origin = {snap(x), snap(y)};
    cell->label_array.append(label);
}

// Port label on a metal of the top cell (1 to 5, 6 for TopMetal1)
inline void label(gdstk::Cell* cell, int metal, const std::string& name, double x, double y) {
    text(cell, {layers::metals[metal].number, layers::label_type}, name, x, y);
}

// Square cuts, centred in the rectangle less the enclosure, at least one
inline void cuts(gdstk::Cell* cell, Layer layer, double size, double space, double enclosure, double x0, double y0,
                 double x1, double y1) {
    auto count = [&](double length, double gap) {
        return std::max(1, (int)std::floor((length - 2 * enclosure + gap) / (size + gap) + 1e-6));
    };
    int nx = count(x1 - x0, space), ny = count(y1 - y0, space);
    // Contact arrays above 4 x 4 and via arrays above 3 x 3 need wider spaces
    double crowded = layer.number == layers::cont.number ? 0.20 : size < 0.3 ? 0.29 : space;
    int limit = layer.number == layers::cont.number ? 4 : 3;
    if (nx > limit && ny > limit) {
        space = crowded;
        nx = count(x1 - x0, space);
        ny = count(y1 - y0, space);
    }
    double left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2);
    double bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2);
    for (int i = 0; i < nx; i++)
        for (int j = 0; j < ny; j++) {
            double x = left + i * (size + space), y = bottom + j * (size + space);
            box(cell, layer, x, y, x + size, y + size);
        }
}

// Metals bottom..top over the rectangle, with vias between each pair (metal 6 is TopMetal1)
inline void via_stack(gdstk::Cell* cell, int bottom, int top, double x0, double y0, double x1, double y1) {
    for (int metal = bottom; metal <= top; metal++) box(cell, layers::metals[metal], x0, y0, x1, y1);
    for (int metal = bottom; metal < top; metal++) {
        if (metal == 5)
            cuts(cell, layers::topvia1, 0.42, 0.42, 0.42, x0, y0, x1, y1);
        else
            cuts(cell, layers::vias[metal], 0.19, 0.22, 0.05, x0, y0, x1, y1);
    }
}

inline gdstk::Cell* new_cell(const std::string& name) {
    auto* cell = (gdstk::Cell*)gdstk::allocate_clear(sizeof(gdstk::Cell));
    cell->init(name.c_str());
    return cell;
}

inline std::string number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%g", value);
    std::string word = buffer;
    std::replace(word.begin(), word.end(), '.', 'p');
    return word;
}

// Cells built so far, by name
inline std::map<std::string, Device>& made() {
    static std::map<std::string, Device> cells;
    return cells;
}

// The kit's fixed cells
inline gdstk::Cell* kit_cell(const char* name) {
    static gdstk::Library kit = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        std::string path = std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds";
        gdstk::ErrorCode error = gdstk::ErrorCode::NoError;
        gdstk::Library library = gdstk::read_gds(path.c_str(), 1e-6, 0, nullptr, &error);
        if (error != gdstk::ErrorCode::NoError || library.cell_array.count == 0)
            throw std::runtime_error("cannot read " + path);
        return library;
    }();
    gdstk::Cell* cell = kit.get_cell(name);
    if (!cell) throw std::runtime_error(std::string("the kit has no cell ") + name);
    return cell;
}

inline void place(gdstk::Cell* cell, gdstk::Cell* child, double x, double y) {
    auto* reference = (gdstk::Reference*)gdstk::allocate_clear(sizeof(gdstk::Reference));
    reference->init(child);
    reference->origin = {x, y};
    cell->reference_array.append(reference);
}

// Two by two Via1 under a Metal2 stub of a power terminal, one via under a signal one
inline void stub(gdstk::Cell* cell, double x, double width, double landing, double top) {
    double half = width / 2;
    cuts(cell, layers::via1, 0.19, 0.22, 0.05, x - half, landing, x + half, landing + std::min(width, 0.7));
    box(cell, layers::metal2, x - half, landing, x + half, top);
}

// Substrate tie along x: Activ, pSD and contacts under Metal1, as the kit's ptap1
inline void ptap_strip(gdstk::Cell* cell, double x0, double x1, double y0) {
    box(cell, layers::activ, x0, y0, x1, y0 + 0.36);
    box(cell, layers::substrate, x0, y0, x1, y0 + 0.36);
    box(cell, layers::psd, x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + 0.39);
    box(cell, layers::metal1, x0, y0, x1, y0 + 0.36);
    cuts(cell, layers::cont, 0.16, 0.18, 0.1, x0, y0, x1, y0 + 0.36);
}

// npn13G2, the kit's cell; e, c and b leave on Metal2 at the top
inline Device npn13g2() {
    auto& cells = made();
    if (cells.count("npn13g2")) return cells["npn13g2"];
    const double x = 0.16 + 3.35, y = 0.16 + 3.33;
    gdstk::Cell* cell = new_cell("q_npn13g2");
    place(cell, kit_cell("npn13G2"), x, y);

    // collector, over the kit's bar
    box(cell, layers::metal1, x - 0.975, y + 1.02, x + 0.975, y + 2.0);
    stub(cell, x, power_stub, y + 1.2, y + 3.94);

    // The three stubs are spread over the cell, about 1.5 um apart, to keep the collector's
    // coupling to base and emitter low.

    // emitter, from the kit's Metal2 to the right
    box(cell, layers::metal2, x - 0.745, y - 0.78, x + 2.55, y + 0.77);
    box(cell, layers::metal2, x + 1.85, y - 0.78, x + 2.55, y + 3.94);

    // base, from the kit's bar to the left, clear of the kit's Metal2 that reaches 0.925 um left
    box(cell, layers::metal1, x - 2.45, y - 1.31, x - 0.5, y - 1.01);
    stub(cell, x - 2.3, signal_stub, y - 1.31, y + 3.94);

    return cells["npn13g2"] = {cell, 7.02, snap(y + 3.94), {{"c", x, power_stub}, {"b", x - 2.3, signal_stub},
                                                            {"e", x + 2.2, power_stub}}};
}

// npn13G2V, the kit's cell (emitter 0.12 x 1.0 um)
inline Device npn13g2v() {
    auto& cells = made();
    if (cells.count("npn13g2v")) return cells["npn13g2v"];
    const double x = 0.16, y = 0.16, top = 7.52;
    gdstk::Cell* cell = new_cell("q_npn13g2v");
    place(cell, kit_cell("npn13G2V"), x, y);

    // collector, over the kit's top bar
    box(cell, layers::metal1, x + 2.7, y + 5.1, x + 5.04, y + 6.0);
    stub(cell, x + 3.87, power_stub, y + 5.2, top);

    // emitter, from the kit's Metal2 to the right
    box(cell, layers::metal2, x + 2.7, y + 2.82, x + 5.35, y + 4.38);
    box(cell, layers::metal2, x + 4.65, y + 2.82, x + 5.35, top);

    // base, from the kit's bar to the left
    box(cell, layers::metal1, x + 2.05, y + 1.5, x + 3.4, y + 1.8);
    stub(cell, x + 2.2, signal_stub, y + 1.5, top);

    return cells["npn13g2v"] = {cell, 8.06, top, {{"c", x + 3.87, power_stub}, {"b", x + 2.2, signal_stub},
                                                  {"e", x + 5.0, power_stub}}};
}

// MOS transistor of fingers gates of w_finger x l, sources and drains alternating from the left.
// From the bottom: the body tie, the source bus, the channel, the drain bus and the gate bar.
inline Device mos(Oxide oxide, Channel channel, double w_finger, double l, int fingers) {
    bool hv = oxide == Oxide::hv, p = channel == Channel::p;
    std::string name = std::string("mos_") + (hv ? "hv" : "lv") + (p ? "p" : "n") + "_w" + number(w_finger) + "_l" +
                       number(l) + "_f" + std::to_string(fingers);
    auto& cells = made();
    if (cells.count(name)) return cells[name];
    if (fingers < 1 || w_finger < 0.3 || l < (hv ? 0.45 : 0.13))
        throw std::runtime_error(name + " is smaller than the kit allows");

    // NWell keeps 0.9 um inside the edges, half its 1.8 um space to a well on another net
    const double margin = p ? (hv ? 1.55 : 1.25) : (hv ? 0.7 : 0.3);
    const double end = 0.34, inner = 0.38;
    const double group = 2 * signal_stub + 2 * power_stub + 3 * stub_space;
    double active = 2 * end + fingers * l + (fingers - 1) * inner;
    double width = snap(std::max(active, group) + 2 * margin);
    double x0 = snap((width - active) / 2), x1 = x0 + active;

    double tie = margin, source = tie + 0.36 + 0.25;
    double a0 = source + bus + 0.25, a1 = snap(a0 + w_finger);
    double drain = a1 + 0.25, gate = drain + bus + 0.25;
    double height = snap(gate + 0.3 + margin);
    gdstk::Cell* cell = new_cell(name);

    // wells, oxide and implant
    if (p) box(cell, layers::nwell, 0.9, 0.9, width - 0.9, height - 0.9);
    if (hv) {
        double edge = p ? 0.9 : 0.43;
        box(cell, layers::thickgateox, edge, edge, width - edge, height - edge);
    }
    if (p) box(cell, layers::psd, x0 - 0.18, a0 - 0.4, x1 + 0.18, a1 + 0.4);

    // body tie
    if (p) {
        box(cell, layers::activ, margin, tie, width - margin, tie + 0.36);
        box(cell, layers::metal1, margin, tie, width - margin, tie + 0.36);
        cuts(cell, layers::cont, 0.16, 0.18, 0.1, margin, tie, width - margin, tie + 0.36);
    } else {
        ptap_strip(cell, margin, width - margin, tie);
    }

    // channel, sources and drains
    box(cell, layers::activ, x0, a0, x1, a1);
    for (int i = 0; i <= fingers; i++) {
        double centre = i == 0 ? x0 + 0.15 : x0 + end + i * l + (i - 1) * inner + 0.19;
        cuts(cell, layers::cont, 0.16, 0.18, 0.07, centre - 0.08, a0, centre + 0.08, a1);
        if (i % 2 == 0)
            box(cell, layers::metal1, centre - 0.1, source, centre + 0.1, a1 - 0.02);
        else
            box(cell, layers::metal1, centre - 0.1, a0 + 0.02, centre + 0.1, drain + bus);
    }

    // gates and their bar
    for (int i = 0; i < fingers; i++) {
        double g = x0 + end + i * (l + inner);
        box(cell, layers::gatpoly, g, a0 - 0.18, g + l, gate + 0.3);
        box(cell, layers::heattrans, g, a0 - 0.18, g + l, a1 + 0.18);
    }
    double middle = (x0 + x1) / 2;
    double bar0 = std::min(x0 + end, middle - 0.15), bar1 = std::max(x1 - end, middle + 0.15);
    box(cell, layers::gatpoly, bar0, gate, bar1, gate + 0.3);
    cuts(cell, layers::cont, 0.16, 0.18, 0.07, bar0, gate, bar1, gate + 0.3);

    // buses across the cell
    box(cell, layers::metal1, metal_margin, source, width - metal_margin, source + bus);
    box(cell, layers::metal1, metal_margin, drain, width - metal_margin, drain + bus);
    box(cell, layers::metal1, metal_margin, gate, width - metal_margin, gate + 0.3);

    // terminals b, s, d, g from the left
    double left = snap(width / 2 - group / 2);
    double b = left + signal_stub / 2, s = b + signal_stub / 2 + stub_space + power_stub / 2;
    double d = s + power_stub + stub_space, g = d + power_stub / 2 + stub_space + signal_stub / 2;
    stub(cell, b, signal_stub, tie + 0.035, height);
    stub(cell, s, power_stub, source + 0.05, height);
    stub(cell, d, power_stub, drain + 0.05, height);
    stub(cell, g, signal_stub, gate, height);

    return cells[name] = {cell, width, height, {{"d", d, power_stub}, {"g", g, signal_stub}, {"s", s, power_stub},
                                                {"b", b, signal_stub}}};
}

// rppd of w x l as the kit's PCell draws it: a silicide-blocked GatPoly body between two heads
// with a contact bar each. Head m at the bottom leaves on a stub right of the body.
inline Device rppd(double w, double l) {
    std::string name = "rppd_w" + number(w) + "_l" + number(l);
    auto& cells = made();
    if (cells.count(name)) return cells[name];
    const double x0 = 0.45, y0 = 0.95;
    double x1 = x0 + w, y1 = snap(y0 + l), centre = x0 + w / 2, side = centre + 1.0;
    double width = snap(std::max(x1 + 0.45, side + power_stub / 2 + metal_margin));
    double height = snap(y1 + 0.95);
    gdstk::Cell* cell = new_cell(name);

    box(cell, layers::gatpoly, x0, y0 - 0.43, x1, y1 + 0.43);
    box(cell, layers::salblock, x0 - 0.2, y0, x1 + 0.2, y1);
    box(cell, layers::polyres, x0, y0, x1, y1);
    box(cell, layers::heatres, x0, y0, x1, y1);
    text(cell, layers::heatres, "rppd", centre, (y0 + y1) / 2);
    box(cell, layers::psd, x0 - 0.18, y0 - 0.61, x1 + 0.18, y1 + 0.61);
    box(cell, layers::extblock, x0 - 0.18, y0 - 0.61, x1 + 0.18, y0);
    box(cell, layers::extblock, x0 - 0.2, y0, x1 + 0.2, y1);
    box(cell, layers::extblock, x0 - 0.18, y1, x1 + 0.18, y1 + 0.61);

    // heads
    box(cell, layers::cont, x0 + 0.07, y0 - 0.36, x1 - 0.07, y0 - 0.2);
    box(cell, layers::cont, x0 + 0.07, y1 + 0.2, x1 - 0.07, y1 + 0.36);
    box(cell, layers::metal1, x0 + 0.02, y0 - 0.83, side + 0.4, y0 - 0.13);
    box(cell, layers::metal1, x0 + 0.02, y1 + 0.13, x1 - 0.02, y1 + 0.83);
    stub(cell, centre, power_stub, y1 + 0.13, height);
    stub(cell, side, power_stub, y0 - 0.83, height);

    return cells[name] = {cell, width, height, {{"p", centre, power_stub}, {"m", side, power_stub}}};
}

// cap_cmim of w x l: MIM over a Metal5 bottom plate, TopMetal1 top plate on Vmim. Both plates
// come down to Metal2 through stacks above the plate; Metal3 and Metal4 are used only inside
// those two stacks, each 1.46 um square, centred on its terminal's x.
inline Device cmim(double w, double l) {
    std::string name = "cmim_w" + number(w) + "_l" + number(l);
    auto& cells = made();
    if (cells.count(name)) return cells[name];
    if (w < 1.14 || l < 1.14 || w * l < 1.3) throw std::runtime_error(name + " is smaller than the kit allows");

    // Metal5 keeps 0.3 um inside the edges, half its 0.6 um space to a wide plate, so that two
    // cells abut
    const double x0 = 0.9, y0 = 0.9;
    double x1 = snap(x0 + w), y1 = snap(y0 + l);

    // Vmim on a 1.26 um pitch from 0.38 um inside the plate. A plate too small for that gets one
    // via in its middle, 0.36 um inside the edges, and TopMetal1 then reaches 0.06 um past the
    // plate to keep its 0.42 um around the via.
    auto vias = [](double low, double high) {
        std::vector<double> at;
        for (double v = low + 0.38; v + 0.42 <= high - 0.38 + 1e-6; v += 1.26) at.push_back(v);
        if (at.empty()) at.push_back(snap((low + high - 0.42) / 2));
        return at;
    };
    std::vector<double> xs = vias(x0, x1), ys = vias(y0, y1);
    double left = xs.front() - 0.42, lower = ys.front() - 0.42;

    // The two stacks keep 0.6 um apart. Beside a small plate this puts the bottom plate's stack
    // past the plate's edge, and the Metal5 plate runs out to it.
    double landing = y1 + 1.2;
    double top = left + 1.05, bottom = std::max(x1 + 0.6 - 0.73, top + 1.46 + 0.6);
    double width = snap(std::max(x1, bottom + 0.73 - 0.6) + 0.9), height = snap(landing + 1.78 + 0.82);
    gdstk::Cell* cell = new_cell(name);

    box(cell, layers::mim, x0, y0, x1, y1);
    box(cell, layers::metal5, x0 - 0.6, y0 - 0.6, std::max(x1 + 0.6, bottom + 0.73), y1 + 0.6);
    for (double x : xs)
        for (double y : ys) box(cell, layers::vmim, x, y, x + 0.42, y + 0.42);

    // top plate: TopMetal1, never narrower than its 2.1 um run up to a TopVia1 landing, then
    // down to Metal2
    box(cell, layers::topmetal1, left, lower, std::max(x1 + 0.04, top + 1.05), y1 + 0.04);
    box(cell, layers::topmetal1, top - 1.05, y1, top + 1.05, landing + 1.78);
    via_stack(cell, 2, 6, top - 0.73, landing, top + 0.73, landing + 1.46);

    // bottom plate: Metal5 tab to its own stack
    box(cell, layers::metal5, bottom - 0.73, y1 + 0.6, bottom + 0.73, landing + 1.46);
    via_stack(cell, 2, 5, bottom - 0.73, landing, bottom + 0.73, landing + 1.46);

    box(cell, layers::metal2, top - power_stub / 2, landing, top + power_stub / 2, height);
    box(cell, layers::metal2, bottom - power_stub / 2, landing, bottom + power_stub / 2, height);
    return cells[name] = {cell, width, height, {{"top", top, power_stub}, {"bottom", bottom, power_stub}}};
}

// Substrate tie column of the given height, for the ends of npn rows; terminal t
inline Device ptap(double height) {
    std::string name = "ptap_h" + number(height);
    auto& cells = made();
    if (cells.count(name)) return cells[name];
    const double width = 1.2, x = 0.6;
    gdstk::Cell* cell = new_cell(name);
    box(cell, layers::activ, 0.35, 0.35, 0.85, height - 0.35);
    box(cell, layers::substrate, 0.35, 0.35, 0.85, height - 0.35);
    box(cell, layers::psd, 0.32, 0.32, 0.88, height - 0.32);
    box(cell, layers::metal1, 0.4, 0.35, 0.8, height - 0.35);
    cuts(cell, layers::cont, 0.16, 0.18, 0.1, 0.4, 0.35, 0.8, height - 0.35);
    stub(cell, x, signal_stub, height - 0.75, height);
    return cells[name] = {cell, width, snap(height), {{"t", x, signal_stub}}};
}

}  // namespace devices

using devices::cmim;
using devices::label;
using devices::mos;
using devices::npn13g2;
using devices::npn13g2v;
using devices::ptap;
using devices::rppd;
using devices::snap;
using devices::via_stack;
