#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "params.hpp"
#include "runs.hpp"
#include "text_files.hpp"

namespace {

using namespace quillane;

int usage() {
    std::fprintf(stderr,
                 "usage: quillane-model ramps --params DIR --phase-s P [--trace FILE] [--seed N]\n"
                 "       quillane-model train --params DIR --temp-c T --phase-s P [--span-words N] [--trace FILE] [--seed N]\n"
                 "       quillane-model eye --params DIR --temp-c T --boost B --threshold TH --phase-s P --out FILE\n"
                 "       quillane-model phase-scan --params DIR [--params DIR ...] --phases-s P1,P2,... [--ramps all]\n");
    return 2;
}

class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known) {
        for (int i = 2; i < argc; ++i) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || std::find(known.begin(), known.end(), key.substr(2)) == known.end())
                throw std::runtime_error("unknown option " + key);
            if (i + 1 >= argc) throw std::runtime_error("option " + key + " needs a value");
            values_[key.substr(2)].push_back(argv[++i]);
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    const std::string& text(const std::string& key) const {
        const auto found = values_.find(key);
        if (found == values_.end()) throw std::runtime_error("option --" + key + " is required");
        if (found->second.size() != 1) throw std::runtime_error("option --" + key + " given more than once");
        return found->second.front();
    }

    const std::vector<std::string>& all(const std::string& key) const {
        const auto found = values_.find(key);
        if (found == values_.end()) throw std::runtime_error("option --" + key + " is required");
        return found->second;
    }

    double number(const std::string& key) const { return parse_number(text(key)); }

    long integer(const std::string& key, long fallback) const {
        if (!has(key)) return fallback;
        const double value = number(key);
        if (value != std::floor(value)) throw std::runtime_error("option --" + key + " needs a whole number");
        return static_cast<long>(value);
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};

void print_budget(const Link& link) {
    std::printf("model_offset_mv = %.4f\n", link.offset() * 1e3);
    std::printf("model_noise_mv_rms = %.4f\n", link.noise() * 1e3);
    std::printf("model_jitter_ps_rms = %.4f\n", link.jitter() * 1e12);
    std::printf("model_window_mv = %.4f\n", link.window() * 1e3);
    std::fprintf(stderr, "# front end DC gain against the compression's gain: worst mismatch %.2f %%\n",
                 link.gain_mismatch() * 100.0);
    std::fprintf(stderr, "# jitter: transmitter %.2f ps, clock %.2f ps, clock buffer %.3f ps rms, summed in quadrature\n",
                 transmitter_jitter * 1e12, clock_jitter * 1e12, link.params().sampler.clock_jitter_added_s_rms * 1e12);
}

void describe(const RampResult& result) {
    const auto& figures = result.figures;
    std::fprintf(stderr, "# ramp %s: ", result.spec.name.c_str());
    if (!result.locked) {
        std::fprintf(stderr, "never LOCKED, ended in %s (%s)%s%s\n", state_name(result.state), cause_name(result.cause),
                     result.stop_reason.empty() ? "" : ": ", result.stop_reason.c_str());
        return;
    }
    std::fprintf(stderr, "LOCKED at word %llu with boost %d threshold %d; ", static_cast<unsigned long long>(result.lock_words),
                 result.lock_boost, result.lock_threshold);
    if (!result.held) std::fprintf(stderr, "%s (%s); ", result.stop_reason.c_str(), cause_name(result.cause));
    std::fprintf(stderr,
                 "boost %d..%d; worst estimate %.3g at %.1f C boost %d; least margin %.4f UI at %.1f C boost %d; "
                 "%llu decision errors in %llu bits; %u errored of %u checked words; %.2f s\n",
                 figures.boost_low, figures.boost_high, figures.worst_estimate, figures.at_worst_estimate.temperature,
                 figures.at_worst_estimate.boost, figures.least_margin / unit_interval, figures.at_least_margin.temperature,
                 figures.at_least_margin.boost, static_cast<unsigned long long>(figures.decision_errors),
                 static_cast<unsigned long long>(figures.decided_bits), result.errored_words, result.checked_words,
                 result.seconds);
}

int run_ramps(const Options& options) {
    const auto params = read_params(options.text("params"));
    const Link link(params);
    std::unique_ptr<std::ofstream> trace;
    if (options.has("trace")) {
        trace = std::make_unique<std::ofstream>(options.text("trace"));
        if (!*trace) throw std::runtime_error("cannot write " + options.text("trace"));
    }

    RampSettings settings;
    settings.phase = options.number("phase-s");
    settings.seed = static_cast<std::uint64_t>(options.integer("seed", 1));
    settings.trace = trace.get();

    std::fprintf(stderr, "# corner %s at %s, phase %.3f ps, %.0f bits per C, seed %llu\n", params.corner.corner.c_str(),
                 params.folder.c_str(), settings.phase * 1e12, settings.bits_per_degree,
                 static_cast<unsigned long long>(settings.seed));
    std::map<std::string, RampResult> results;
    double bits = 0.0, seconds = 0.0;
    for (const auto& spec : standard_ramps()) {
        auto result = run_ramp(link, spec, settings);
        describe(result);
        bits += static_cast<double>(result.bits);
        seconds += result.seconds;
        results.emplace(spec.name, std::move(result));
    }

    print_budget(link);
    const auto& cold = results.at("cold_adapting");
    std::printf("ramp_log10_ber = %.3f\n", ramp_log10_figure(cold));
    std::printf("ramp_margin_ui = %.4f\n", ramp_margin_figure(cold));
    std::printf("ramp_state = %d\n", cold.state);
    std::printf("ramp_failure_cause = %d\n", cold.cause);
    for (const char* name : {"cold_frozen", "hot_adapting", "hot_frozen"}) {
        const auto& result = results.at(name);
        std::printf("ramp_%s_log10_ber = %.3f\n", name, ramp_log10_figure(result));
        std::printf("ramp_%s_margin_ui = %.4f\n", name, ramp_margin_figure(result));
        std::printf("ramp_%s_state = %d\n", name, result.state);
    }

    // What the boost dither costs: the least margin over the first degree after LOCKED with boost
    // frozen less that with boost adapting, from the same start, and the widest spread of margins
    // inside one degree of the adapting ramp
    for (const char* start : {"cold", "hot"}) {
        const auto& adapting = results.at(std::string(start) + "_adapting");
        const auto& frozen = results.at(std::string(start) + "_frozen");
        const bool valid = adapting.passes_lock() && frozen.passes_lock();
        std::printf("ramp_%s_dither_cost_ui = %.4f\n", start,
                    valid ? (frozen.lock_span_margin - adapting.lock_span_margin) / unit_interval : NAN);
        std::printf("ramp_%s_dither_spread_ui = %.4f\n", start,
                    adapting.passes_lock() ? adapting.widest_bin_spread / unit_interval : NAN);
    }
    std::printf("ramp_decision_errors = %llu\n", static_cast<unsigned long long>(cold.figures.decision_errors));
    std::printf("ramp_bits_decided = %llu\n", static_cast<unsigned long long>(cold.figures.decided_bits));
    std::printf("ramp_bits_per_second = %.4g\n", bits / seconds);
    return 0;
}

int run_train(const Options& options) {
    const auto params = read_params(options.text("params"));
    const Link link(params);
    LaneSettings settings;
    settings.phase = options.number("phase-s");
    settings.temperature = options.number("temp-c");
    settings.seed = static_cast<std::uint64_t>(options.integer("seed", 1));
    const long span = options.integer("span-words", 65536);
    if (span < 1) throw std::runtime_error("--span-words must be positive");
    std::unique_ptr<std::ofstream> trace;
    if (options.has("trace")) {
        trace = std::make_unique<std::ofstream>(options.text("trace"));
        if (!*trace) throw std::runtime_error("cannot write " + options.text("trace"));
    }

    Lane lane(link, settings);
    const auto result = train(lane, static_cast<std::uint64_t>(span), trace.get());
    std::fprintf(stderr, "# corner %s at %s, cursor %d, front end DC gain against the compression's gain: worst mismatch %.2f %%\n",
                 params.corner.corner.c_str(), params.folder.c_str(), lane.cursor(), link.gain_mismatch() * 100.0);
    std::printf("train_temp_c = %.2f\n", settings.temperature);
    std::printf("train_span_words = %ld\n", span);
    std::printf("train_locked = %d\n", result.locked && result.held ? 1 : 0);
    std::printf("train_state = %d\n", result.state);
    std::printf("train_failure_cause = %d\n", result.cause);

    // Signed 1e-12 margin of every boost code at the fixed instant, as the ramps judge it
    for (int code = 0; code < boost_codes; ++code)
        std::printf("train_margin_boost_%d_ui = %.5f\n", code,
                    lane.figures_at(code, settings.temperature).margin / unit_interval);

    if (!result.locked || !result.held) {
        std::fprintf(stderr, "# training at %.2f C %s in %s (%s)\n", settings.temperature,
                     result.locked ? "left LOCKED" : "never reached LOCKED", state_name(result.state), cause_name(result.cause));
        return 0;
    }
    std::printf("train_lock_words = %llu\n", static_cast<unsigned long long>(result.lock_words));

    // Eye of every visited boost code; the smallest height is chosen
    std::map<int, ModelEye> eyes;
    for (const auto& [codes, words] : result.visited)
        if (!eyes.count(codes.first)) eyes.emplace(codes.first, model_eye(lane, settings.temperature, codes.first));
    std::printf("# boost threshold words eye_height_mv eye_width_ui\n");
    for (const auto& [codes, words] : result.visited) {
        const auto& eye = eyes.at(codes.first).eye;
        std::printf("# %d %d %llu %.3f %.4f\n", codes.first, codes.second, static_cast<unsigned long long>(words),
                    eye.height * 1e3, eye.width_ui);
    }
    int smallest = eyes.begin()->first;
    for (const auto& [code, eye] : eyes) {
        const auto& best = eyes.at(smallest).eye;
        if (eye.eye.height < best.height || (eye.eye.height == best.height && eye.eye.width_ui < best.width_ui)) smallest = code;
    }

    // With that boost, the threshold held longest
    std::pair<int, int> chosen{smallest, -1};
    std::uint64_t chosen_words = 0;
    for (const auto& [codes, words] : result.visited)
        if (codes.first == smallest && words > chosen_words) {
            chosen = codes;
            chosen_words = words;
        }

    const auto& eye = eyes.at(chosen.first);
    std::printf("train_boost = %d\n", chosen.first);
    std::printf("train_threshold = %d\n", chosen.second);
    std::printf("model_eye_height_mv = %.3f\n", eye.eye.height * 1e3);
    std::printf("model_eye_width_ui = %.4f\n", eye.eye.width_ui);
    std::printf("model_mean_one_mv = %.3f\n", eye.mean_one * 1e3);
    std::printf("model_sampling_less_centre_ps = %.3f\n", eye.sampling_less_centre * 1e12);
    return 0;
}

void write_eye_file(const std::string& path, const ModelEye& eye) {
    std::ofstream output(path);
    if (!output) throw std::runtime_error("cannot write " + path);
    char line[128];
    auto put = [&](const char* format, double a, double b = 0.0) {
        std::snprintf(line, sizeof line, format, a, b);
        output << line;
    };
    output << "# noiseless model waveform at the slicer input, three PRBS7 periods\n";
    put("ui %.9e\n", eye.settings.ui);
    put("first_bit_time %.9e\n", eye.settings.first_bit_time);
    put("scan %.9e %.9e\n", eye.settings.scan_from, eye.settings.scan_to);
    put("window %.9e %.9e\n", eye.settings.window_from, eye.settings.window_to);
    output << "bits ";
    for (int bit : eye.bits) output << bit;
    output << '\n';
    put("start %.9e\n", eye.waveform.start);
    put("step %.9e\n", eye.waveform.step);
    output << "values\n";
    for (double value : eye.waveform.values) put("%.6e\n", value);
    if (!output) throw std::runtime_error("write to " + path + " failed");
}

int run_eye(const Options& options) {
    const auto params = read_params(options.text("params"));
    const Link link(params);
    LaneSettings settings;
    settings.phase = options.number("phase-s");
    settings.temperature = options.number("temp-c");
    const long boost = options.integer("boost", -1);
    const long threshold = options.integer("threshold", -1);
    if (boost < 0 || boost >= boost_codes) throw std::runtime_error("--boost must lie in 0..15");
    if (threshold < 0 || threshold >= threshold_codes) throw std::runtime_error("--threshold must lie in 0..63");

    const Lane lane(link, settings);
    const auto eye = model_eye(lane, settings.temperature, static_cast<int>(boost));
    write_eye_file(options.text("out"), eye);
    std::printf("model_eye_height_mv = %.3f\n", eye.eye.height * 1e3);
    std::printf("model_eye_width_ui = %.4f\n", eye.eye.width_ui);
    std::printf("model_mean_one_mv = %.3f\n", eye.mean_one * 1e3);
    std::printf("model_sampling_less_centre_ps = %.3f\n", eye.sampling_less_centre * 1e12);
    std::printf("model_threshold_level_mv = %.3f\n", link.threshold_level(static_cast<int>(threshold)) * 1e3);
    return 0;
}

std::vector<double> phase_list(const std::string& text) {
    std::vector<double> phases;
    std::stringstream stream(text);
    for (std::string item; std::getline(stream, item, ',');) phases.push_back(parse_number(item));
    if (phases.empty()) throw std::runtime_error("--phases-s holds no phase");
    return phases;
}

int run_phase_scan(const Options& options) {
    std::vector<std::unique_ptr<Link>> links;
    std::vector<std::string> corners;
    for (const auto& folder : options.all("params")) {
        const auto params = read_params(folder);
        corners.push_back(params.corner.corner);
        links.push_back(std::make_unique<Link>(params));
    }
    const auto phases = phase_list(options.text("phases-s"));
    std::vector<RampSpec> ramps = standard_ramps();
    const std::string which = options.has("ramps") ? options.text("ramps") : "cold_adapting";
    if (which != "all") {
        ramps.erase(std::remove_if(ramps.begin(), ramps.end(), [&](const RampSpec& spec) { return spec.name != which; }),
                    ramps.end());
        if (ramps.empty()) throw std::runtime_error("--ramps must name a ramp or be all");
    }

    double best_phase = NAN, best_margin = -HUGE_VAL;
    std::printf("# phase_ps least_margin_ui");
    for (const auto& corner : corners) std::printf(" %s", corner.c_str());
    std::printf("\n");
    for (double phase : phases) {
        RampSettings settings;
        settings.phase = phase;
        double least = HUGE_VAL;
        std::string row;
        for (const auto& link : links) {
            double corner_least = HUGE_VAL;
            for (const auto& spec : ramps) {
                const auto result = run_ramp(*link, spec, settings);
                if (!result.passes_lock()) describe(result);
                corner_least = std::min(corner_least, ramp_margin_figure(result));
            }
            least = std::min(least, corner_least);
            char cell[32];
            std::snprintf(cell, sizeof cell, " %.4f", corner_least);
            row += cell;
        }
        std::printf("# %.3f %.4f%s\n", phase * 1e12, least, row.c_str());
        std::fflush(stdout);
        if (least > best_margin) {
            best_margin = least;
            best_phase = phase;
        }
    }
    std::printf("phase_scan_best_phase_ps = %.3f\n", best_phase * 1e12);
    std::printf("phase_scan_least_margin_ui = %.4f\n", best_margin);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    const std::string command = argv[1];
    try {
        if (command == "ramps") return run_ramps(Options(argc, argv, {"params", "phase-s", "trace", "seed"}));
        if (command == "train")
            return run_train(Options(argc, argv, {"params", "temp-c", "phase-s", "span-words", "trace", "seed"}));
        if (command == "eye")
            return run_eye(Options(argc, argv, {"params", "temp-c", "boost", "threshold", "phase-s", "out"}));
        if (command == "phase-scan") return run_phase_scan(Options(argc, argv, {"params", "phases-s", "ramps"}));
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "quillane-model: %s\n", error.what());
        return 1;
    }
}
