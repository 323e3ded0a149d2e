#include "lane.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

#include "streams.hpp"

namespace quillane {

namespace {

// A decision this many sigma clear of its window is taken without a noise draw
constexpr double sure_sigmas = 8.0;

// Cycles a bus phase may wait for a word clock edge
constexpr int bus_wait_cycles = 16;

std::uint64_t split_mix(std::uint64_t& state) {
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ull);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

inline std::uint64_t rotate(std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

// xoshiro256**
inline std::uint64_t next_random(std::array<std::uint64_t, 4>& s) {
    const std::uint64_t result = rotate(s[1] * 5, 7) * 9;
    const std::uint64_t t = s[1] << 17;
    s[2] ^= s[0];
    s[3] ^= s[1];
    s[1] ^= s[2];
    s[0] ^= s[3];
    s[2] ^= t;
    s[3] = rotate(s[3], 45);
    return result;
}

inline double uniform(std::array<std::uint64_t, 4>& s) {
    return static_cast<double>(next_random(s) >> 11) * 0x1.0p-53;
}

// Marsaglia's polar method, one value a call
inline double gaussian(std::array<std::uint64_t, 4>& s) {
    for (;;) {
        const double u = 2.0 * uniform(s) - 1.0;
        const double v = 2.0 * uniform(s) - 1.0;
        const double r = u * u + v * v;
        if (r > 0.0 && r < 1.0) return u * std::sqrt(-2.0 * std::log(r) / r);
    }
}

}  // namespace

struct Lane::Table {
    int boost = -1;
    double temp = 0.0;
    std::vector<double> value;
    std::vector<double> sigma;
    std::vector<std::int8_t> sure;  // +1 or -1 for a decision taken without a draw, 0 to draw
};

Lane::Lane(const Link& link, const LaneSettings& settings)
    : link_(link), settings_(settings), logic_(std::make_unique<RxLogic>()), temperature_(settings.temperature) {
    if (!(settings.table_step_c > 0.0) || !(settings.figure_step_c > 0.0)) throw std::runtime_error("temperature steps must be positive");
    pattern_ = prbs7(prbs7_period);
    levels_ = link_.transmitter().periodic_levels(pattern_);

    // The cursor is the bit whose pulse is largest at the sampling instant, at the start
    // temperature and the reset start code, and it stays fixed for the lane's life.
    const Pulse pulse = link_.pulse(temperature_, 8);
    const double time = sampling_instant(temperature_) + transmitter_ramp / 2.0;
    const int first = static_cast<int>(std::floor((pulse.start - time) / unit_interval));
    const int last = static_cast<int>(std::ceil((pulse.end() - time) / unit_interval));
    double best = -HUGE_VAL;
    for (int j = first; j <= last; ++j) {
        const double value = pulse.at(time + j * unit_interval);
        if (value > best) {
            best = value;
            cursor_ = j;
        }
    }
    pattern_index_ = ((-cursor_) % prbs7_period + prbs7_period) % prbs7_period;

    std::uint64_t seed = settings.seed;
    for (auto& word : random_state_) word = split_mix(seed);
}

Lane::~Lane() = default;

double Lane::sampling_instant(double temp) const { return settings_.phase + link_.clock_path(temp); }

double Lane::cursor_time(double temp) const {
    return sampling_instant(temp) + transmitter_ramp / 2.0 + cursor_ * unit_interval;
}

NoiseBudget Lane::budget() const {
    NoiseBudget budget;
    budget.offset = link_.offset();
    budget.noise = link_.noise();
    budget.jitter = link_.jitter();
    budget.window = link_.window();
    return budget;
}

int Lane::sent(std::uint64_t received) const {
    const long k = static_cast<long>(received) - cursor_;
    return pattern_[static_cast<std::size_t>(((k % prbs7_period) + prbs7_period) % prbs7_period)];
}

int Lane::decided(std::uint64_t received) const {
    if (received >= received_bits_ || received + cycle_bits < received_bits_)
        throw std::runtime_error("only the last cycle's decisions are kept");
    return static_cast<int>((last_decisions_ >> (received - (received_bits_ - cycle_bits))) & 1u);
}

void Lane::set_temperature(double temp) {
    temperature_weight(link_.channel().temps(), temp);
    temperature_ = temp;
}

void Lane::refresh_table() {
    const int code = logic_->boost();
    auto& slot = tables_[code];
    if (!slot) slot = std::make_unique<Table>();
    Table& table = *slot;
    if (table.boost != code || std::fabs(temperature_ - table.temp) >= settings_.table_step_c) {
        WindowSamples samples;
        window_at(code, temperature_, 0.0, samples);

        const NoiseBudget noise = budget();
        table.boost = code;
        table.temp = temperature_;
        table.value = samples.value;
        table.sigma.resize(samples.value.size());
        table.sure.resize(samples.value.size());
        for (std::size_t n = 0; n < samples.value.size(); ++n) {
            const double timing = noise.jitter * samples.slope[n];
            const double sigma = std::sqrt(noise.noise * noise.noise + timing * timing);
            const double above = samples.value[n] - noise.offset;
            table.sigma[n] = sigma;
            table.sure[n] = above - noise.window / 2 > sure_sigmas * sigma ? 1
                          : above + noise.window / 2 < -sure_sigmas * sigma ? -1
                                                                            : 0;
        }
    }
    table_ = &table;
}

void Lane::step_cycle() {
    if (!table_ || table_->boost != logic_->boost() || std::fabs(temperature_ - table_->temp) >= settings_.table_step_c)
        refresh_table();
    const Table& table = *table_;
    const double offset = link_.offset();
    const double half_window = link_.window() / 2.0;
    const double level = link_.threshold_level(logic_->threshold());

    std::array<std::uint8_t, cycle_bits + 1> bits;
    std::array<std::uint8_t, 4> errors{};
    bits[0] = previous_bit_;
    std::uint64_t decisions = 0;
    std::uint64_t wrong = 0;
    int n = pattern_index_;

    for (int i = 0; i < cycle_bits; ++i) {
        std::uint8_t bit;
        const std::int8_t sure = table.sure[n];
        if (sure) {
            bit = sure > 0;
        } else {
            const double input = table.value[n] - offset + table.sigma[n] * gaussian(random_state_);
            bit = std::fabs(input) < half_window ? static_cast<std::uint8_t>(next_random(random_state_) >> 63) : input > 0.0;
        }
        bits[1 + i] = bit;
        decisions |= static_cast<std::uint64_t>(bit) << i;
        wrong += bit != pattern_[n];

        // Error sample of the even bit on stream 14
        if ((i & 15) == error_bit_in_stream) {
            const double above = table.value[n] - level;
            const double sigma = table.sigma[n];
            std::uint8_t error;
            if (above > sure_sigmas * sigma) error = 1;
            else if (above < -sure_sigmas * sigma) error = 0;
            else error = above + sigma * gaussian(random_state_) > 0.0;
            errors[i >> 4] = error;
        }
        n = n + 1 == prbs7_period ? 0 : n + 1;
    }

    const int code_used = table.boost;
    logic_->cycle(map_cycle(bits, errors));
    previous_bit_ = bits[cycle_bits];
    last_decisions_ = decisions;
    pattern_index_ = n;
    received_bits_ += cycle_bits;

    // Figures of the window this cycle ran in. A window is one PRBS7 period, and since the
    // pattern repeats its figures depend only on the boost code and the temperature, so they
    // are evaluated once per code at each figure_step_c of temperature and reused.
    if (counting_) {
        run_.decided_bits += cycle_bits;
        run_.decision_errors += wrong;
        ++run_.cycles;
        const long key = std::lround(temperature_ / settings_.figure_step_c);
        if (code_used != current_boost_ || key != current_key_ || !current_) {
            current_boost_ = code_used;
            current_key_ = key;
            current_ = &evaluate(code_used, static_cast<double>(key) * settings_.figure_step_c);
            count_figures();
        }
    }
}

void Lane::step_word() {
    step_cycle();
    step_cycle();
}

void Lane::step_bits(std::uint64_t count) {
    for (std::uint64_t done = 0; done < count; done += cycle_bits) step_cycle();
}

void Lane::reset(int cycles) {
    logic_->set_reset(true);
    for (int i = 0; i < cycles; ++i) step_cycle();
    logic_->set_reset(false);

    // The word clock domain leaves reset a few word clock edges after release
    const std::uint64_t edges = words();
    for (int i = 0; i < 4 * bus_wait_cycles && words() < edges + 4; ++i) step_cycle();
}

void Lane::bus_cycle_to_edge() {
    const std::uint64_t edges = words();
    for (int i = 0; i < bus_wait_cycles; ++i) {
        step_cycle();
        if (words() != edges) return;
    }
    throw std::runtime_error("the word clock stands still; the bus cannot complete");
}

std::uint32_t Lane::read_register(std::uint8_t address) {
    logic_->set_bus(true, false, false, address, 0);
    bus_cycle_to_edge();
    logic_->set_bus(true, true, false, address, 0);
    const std::uint32_t value = logic_->read_data();
    const bool failed = logic_->slave_error() || !logic_->ready();
    bus_cycle_to_edge();
    logic_->set_bus(false, false, false, 0, 0);
    if (failed) throw std::runtime_error("APB read of address " + std::to_string(address) + " failed");
    return value;
}

void Lane::write_register(std::uint8_t address, std::uint32_t value) {
    logic_->set_bus(true, false, true, address, value);
    bus_cycle_to_edge();
    logic_->set_bus(true, true, true, address, value);
    const bool failed = logic_->slave_error() || !logic_->ready();
    bus_cycle_to_edge();
    logic_->set_bus(false, false, false, 0, 0);
    if (failed) throw std::runtime_error("APB write of address " + std::to_string(address) + " failed");
}

void Lane::set_start_codes(int boost, int threshold) {
    if (boost < 0 || boost >= boost_codes || threshold < 0 || threshold >= threshold_codes)
        throw std::runtime_error("start code out of range");
    write_register(registers::start, static_cast<std::uint32_t>(boost) | static_cast<std::uint32_t>(threshold) << 8);
}

void Lane::set_freeze_boost(bool frozen) {
    const std::uint32_t control = read_register(registers::control);
    write_register(registers::control, frozen ? control | registers::freeze_boost : control & ~registers::freeze_boost);
}

int Lane::failure_cause() { return static_cast<int>((read_register(registers::status) >> 4) & 7u); }

const WindowFigures& Lane::figures_at(int boost, double temp) {
    const long key = std::lround(temp / settings_.figure_step_c);
    return evaluate(boost, static_cast<double>(key) * settings_.figure_step_c);
}

const WindowFigures& Lane::evaluate(int boost, double temp) {
    const long key = std::lround(temp / settings_.figure_step_c);
    const auto index = std::make_pair(boost, key);
    const auto found = figure_cache_.find(index);
    if (found != figure_cache_.end()) return found->second;

    WindowSamples samples;
    auto sample = [&](double offset) -> const WindowSamples& {
        window_at(boost, temp, offset, samples);
        return samples;
    };

    // Start the walk near the last crossings found at this code
    MarginSearch search;
    const WindowFigures& last = last_figures_[boost];
    if (last.boost == boost && std::fabs(last.temperature - temp) < 1.0) {
        search.early_hint = last.early;
        search.late_hint = last.late;
    }
    const Margin margin = signed_margin(sample, pattern_, budget(), search);

    WindowFigures figures;
    figures.boost = boost;
    figures.temperature = temp;
    figures.estimate = margin.estimate;
    figures.margin = margin.margin;
    figures.early = margin.early;
    figures.late = margin.late;
    last_figures_[boost] = figures;
    return figure_cache_.emplace(index, figures).first->second;
}

void Lane::window_at(int boost, double temp, double offset, WindowSamples& out) {
    const auto weight = temperature_weight(link_.channel().temps(), temp);
    const double position = (cursor_time(temp) + offset) / sample_step;
    const double floor = std::floor(position);
    const long index = static_cast<long>(floor);
    const double fraction = position - floor;

    auto sampler = [&](std::size_t state) -> WindowSampler& {
        auto& slot = samplers_[std::make_pair(state, boost)];
        if (!slot) slot = std::make_unique<WindowSampler>(link_.state_waveform(state, boost, levels_));
        return *slot;
    };
    WindowSampler& lower = sampler(weight.lower);
    WindowSampler& upper = sampler(weight.upper);
    const auto& lower_early = lower.grid_at(index);
    const auto& lower_late = lower.grid_at(index + 1);
    const auto& upper_early = upper.grid_at(index);
    const auto& upper_late = upper.grid_at(index + 1);

    const double w = weight.fraction;
    const std::size_t period = levels_.size();
    out.linear.resize(period);
    out.linear_slope.resize(period);
    for (std::size_t n = 0; n < period; ++n) {
        const double early = lower_early[n] + w * (upper_early[n] - lower_early[n]);
        const double late = lower_late[n] + w * (upper_late[n] - lower_late[n]);
        out.linear[n] = early + fraction * (late - early);
        out.linear_slope[n] = (late - early) / sample_step;
    }
    compress_window(link_, temp, boost, out);
}

void Lane::count_figures() {
    const WindowFigures& figures = *current_;
    if (figures.estimate > run_.worst_estimate) {
        run_.worst_estimate = figures.estimate;
        run_.at_worst_estimate = figures;
    }
    if (figures.margin < run_.least_margin) {
        run_.least_margin = figures.margin;
        run_.at_least_margin = figures;
    }
    run_.boost_low = std::min(run_.boost_low, figures.boost);
    run_.boost_high = std::max(run_.boost_high, figures.boost);
}

void Lane::start_figures() {
    run_ = RunFigures();
    counting_ = true;
    current_ = nullptr;
    current_boost_ = -1;
}

void Lane::stop_figures() { counting_ = false; }

}  // namespace quillane
