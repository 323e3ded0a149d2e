#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "text_files.hpp"

namespace quillane {

namespace {

struct Record {
    int line = 0;
    std::string key;
    std::vector<std::string> values;
};

std::vector<Record> read_records(std::istream& input) {
    std::vector<Record> records;
    std::string line;
    for (int number = 1; std::getline(input, line); ++number) {
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream stream(line);
        Record record;
        record.line = number;
        if (!(stream >> record.key)) continue;
        for (std::string value; stream >> value;) record.values.push_back(value);
        records.push_back(std::move(record));
    }
    if (input.bad()) throw std::runtime_error("read error");
    return records;
}

// A line may hold several one-value records side by side ("vcc 2.5  vdd 1.2")
std::vector<Record> split_pairs(const std::vector<Record>& records, const std::vector<std::string>& single_keys) {
    auto single = [&](const std::string& key) { return std::find(single_keys.begin(), single_keys.end(), key) != single_keys.end(); };
    std::vector<Record> result;
    for (const auto& record : records) {
        if (!single(record.key) || record.values.size() < 3 || !single(record.values[1])) {
            result.push_back(record);
            continue;
        }
        Record current{record.line, record.key, {}};
        for (const auto& value : record.values) {
            if (single(value) && !current.values.empty()) {
                result.push_back(current);
                current = Record{record.line, value, {}};
            } else {
                current.values.push_back(value);
            }
        }
        result.push_back(current);
    }
    return result;
}

std::runtime_error error_at(const Record& record, const std::string& message) {
    return std::runtime_error("line " + std::to_string(record.line) + " (" + record.key + "): " + message);
}

std::vector<double> numbers(const Record& record, std::size_t from = 0) {
    std::vector<double> result;
    for (std::size_t i = from; i < record.values.size(); ++i) {
        try {
            result.push_back(parse_number(record.values[i]));
        } catch (const std::exception& error) {
            throw error_at(record, error.what());
        }
    }
    return result;
}

double single(const Record& record) {
    if (record.values.size() != 1) throw error_at(record, "needs exactly one value");
    return numbers(record)[0];
}

std::vector<double> exactly(const Record& record, std::size_t count) {
    if (record.values.size() != count) throw error_at(record, "needs " + std::to_string(count) + " values");
    return numbers(record);
}

int integer(const Record& record, const std::string& text) {
    double value = 0.0;
    try {
        value = parse_number(text);
    } catch (const std::exception& error) {
        throw error_at(record, error.what());
    }
    if (value != std::floor(value) || std::fabs(value) > 1e6) throw error_at(record, "not an integer: " + text);
    return static_cast<int>(value);
}

// Keys that may appear once, checked off as they are read
class KeyTally {
public:
    explicit KeyTally(std::vector<std::string> keys) : wanted_(std::move(keys)) {}

    void take(const Record& record) {
        if (std::find(wanted_.begin(), wanted_.end(), record.key) == wanted_.end())
            throw error_at(record, "unknown key");
        if (!seen_.insert(record.key).second) throw error_at(record, "repeated key");
    }

    void require(const std::string& what) const {
        for (const auto& key : wanted_)
            if (!seen_.count(key)) throw std::runtime_error(what + " lacks key " + key);
    }

private:
    std::vector<std::string> wanted_;
    std::set<std::string> seen_;
};

bool same(double a, double b, double relative) { return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b)); }

int code_number(const Record& record, int count) {
    if (record.values.empty()) throw error_at(record, "needs a code number");
    const int code = integer(record, record.values[0]);
    if (code < 0 || code >= count) throw error_at(record, "code out of range");
    return code;
}

template <typename Reader>
auto read_file(const std::string& path, Reader reader) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open " + path);
    try {
        return reader(input);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

}  // namespace

std::size_t CompressionCurve::segment(double value) const {
    const std::size_t last = x.size() - 1;
    if (uniform_step > 0.0) {
        const double position = (value - x[0]) / uniform_step;
        if (!(position > 0.0)) return 0;
        return std::min(static_cast<std::size_t>(position), last - 1);
    }
    const auto upper = std::upper_bound(x.begin() + 1, x.begin() + static_cast<long>(last), value);
    return static_cast<std::size_t>(upper - x.begin()) - 1;
}

double CompressionCurve::at(double value) const {
    const std::size_t i = segment(value);
    return y[i] + (value - x[i]) * (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
}

double CompressionCurve::slope(double value) const {
    const std::size_t i = segment(value);
    return (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
}

void CompressionCurve::evaluate(double value, double& out, double& out_slope) const {
    const std::size_t i = segment(value);
    out_slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    out = y[i] + (value - x[i]) * out_slope;
}

void CompressionCurve::prepare() {
    uniform_step = 0.0;
    if (x.size() < 2) return;
    const double step = (x.back() - x.front()) / static_cast<double>(x.size() - 1);
    for (std::size_t i = 0; i < x.size(); ++i)
        if (std::fabs(x[i] - (x.front() + step * static_cast<double>(i))) > 1e-9 * step) return;
    uniform_step = step;
}

CornerInfo read_corner(std::istream& input) {
    CornerInfo corner;
    const std::vector<std::string> keys{"corner", "temp_c", "vcc", "vdd"};
    KeyTally tally(keys);
    for (const auto& record : split_pairs(read_records(input), keys)) {
        tally.take(record);
        if (record.key == "corner") {
            if (record.values.size() != 1) throw error_at(record, "needs one name");
            corner.corner = record.values[0];
            if (corner.corner != "typical" && corner.corner != "slow" && corner.corner != "fast")
                throw error_at(record, "unknown corner " + corner.corner);
        } else if (record.key == "temp_c") {
            corner.temp_c = single(record);
        } else if (record.key == "vcc") {
            corner.vcc = single(record);
        } else {
            corner.vdd = single(record);
        }
    }
    tally.require("corner.txt");
    return corner;
}

ChannelStates read_channel(std::istream& input) {
    ChannelStates channel;
    KeyTally tally({"step_s", "temps_c"});
    std::map<double, std::vector<double>> pulses;
    const auto records = read_records(input);

    for (const auto& record : records) {
        if (record.key == "pulse") {
            const auto values = numbers(record);
            if (values.size() < 3) throw error_at(record, "needs a temperature and at least two samples");
            if (!pulses.emplace(values[0], std::vector<double>(values.begin() + 1, values.end())).second)
                throw error_at(record, "repeated temperature");
            continue;
        }
        tally.take(record);
        if (record.key == "step_s") {
            channel.step = single(record);
        } else {
            channel.temps = numbers(record);
        }
    }
    tally.require("channel.txt");

    if (!same(channel.step, sample_step, 1e-6)) throw std::runtime_error("channel.txt: step_s must be UI/32");
    if (channel.temps.size() < 2 || !std::is_sorted(channel.temps.begin(), channel.temps.end()) ||
        std::adjacent_find(channel.temps.begin(), channel.temps.end()) != channel.temps.end())
        throw std::runtime_error("channel.txt: temps_c must hold at least two ascending temperatures");
    if (channel.temps.front() > -25.0 || channel.temps.back() < 85.0)
        throw std::runtime_error("channel.txt: temps_c must reach -25 and 85 C");
    if (pulses.size() != channel.temps.size()) throw std::runtime_error("channel.txt: one pulse per temperature needed");
    for (double temp : channel.temps) {
        const auto found = pulses.find(temp);
        if (found == pulses.end()) throw std::runtime_error("channel.txt: no pulse at " + std::to_string(temp) + " C");
        channel.pulses.push_back(found->second);
    }
    return channel;
}

FrontendResponse read_frontend(std::istream& input, double expected_temp_c) {
    FrontendResponse frontend;
    KeyTally tally({"temp_c", "df_hz", "points"});
    int points = 0;
    std::vector<const Record*> code_records;
    const auto records = read_records(input);

    for (const auto& record : records) {
        if (record.key == "code") {
            code_records.push_back(&record);
            continue;
        }
        tally.take(record);
        if (record.key == "temp_c") {
            frontend.temp_c = single(record);
        } else if (record.key == "df_hz") {
            frontend.df = single(record);
        } else {
            if (record.values.size() != 1) throw error_at(record, "needs one value");
            points = integer(record, record.values[0]);
        }
    }
    tally.require("front end file");

    if (std::fabs(frontend.temp_c - expected_temp_c) > 1e-6)
        throw std::runtime_error("front end file holds " + std::to_string(frontend.temp_c) + " C, expected " +
                                 std::to_string(expected_temp_c));
    if (!same(frontend.df, 1.0 / (dft_size * sample_step), 1e-6))
        throw std::runtime_error("front end df_hz must be 1/(2048 UI/32)");
    if (points < 2 || points > dft_size / 2 + 1) throw std::runtime_error("front end points must lie in 2..1025");

    std::vector<bool> seen(boost_codes, false);
    for (const Record* record : code_records) {
        const int code = code_number(*record, boost_codes);
        if (seen[code]) throw error_at(*record, "repeated code");
        seen[code] = true;
        const auto values = numbers(*record, 1);
        if (values.size() != 2 * static_cast<std::size_t>(points)) throw error_at(*record, "needs 2 x points values");
        auto& response = frontend.codes[code];
        for (int k = 0; k < points; ++k) response.emplace_back(values[2 * k], values[2 * k + 1]);
    }
    for (int code = 0; code < boost_codes; ++code)
        if (!seen[code]) throw std::runtime_error("front end file lacks code " + std::to_string(code));
    return frontend;
}

CompressionTable read_compression(std::istream& input, double expected_temp_c) {
    CompressionTable table;
    bool have_temp = false;
    std::array<std::array<bool, 3>, boost_codes> seen{};

    for (const auto& record : read_records(input)) {
        if (record.key == "temp_c") {
            if (have_temp) throw error_at(record, "repeated key");
            table.temp_c = single(record);
            have_temp = true;
            continue;
        }
        if (record.key != "code") throw error_at(record, "unknown key");
        const int code = code_number(record, boost_codes);
        if (record.values.size() < 3) throw error_at(record, "needs gain, x or y and values");
        const std::string& what = record.values[1];
        const int slot = what == "gain" ? 0 : what == "x" ? 1 : what == "y" ? 2 : -1;
        if (slot < 0) throw error_at(record, "unknown field " + what);
        if (seen[code][slot]) throw error_at(record, "repeated " + what);
        seen[code][slot] = true;
        auto values = numbers(record, 2);
        auto& curve = table.codes[code];
        if (slot == 0) {
            if (values.size() != 1) throw error_at(record, "gain needs one value");
            curve.gain = values[0];
        } else {
            (slot == 1 ? curve.x : curve.y) = std::move(values);
        }
    }

    if (!have_temp) throw std::runtime_error("compression file lacks key temp_c");
    if (std::fabs(table.temp_c - expected_temp_c) > 1e-6)
        throw std::runtime_error("compression file holds " + std::to_string(table.temp_c) + " C, expected " +
                                 std::to_string(expected_temp_c));
    for (int code = 0; code < boost_codes; ++code) {
        const auto& curve = table.codes[code];
        const std::string name = "compression code " + std::to_string(code);
        if (!seen[code][0] || !seen[code][1] || !seen[code][2]) throw std::runtime_error(name + " lacks gain, x or y");
        if (curve.x.size() < 2 || curve.x.size() != curve.y.size()) throw std::runtime_error(name + ": x and y differ or are short");
        for (std::size_t i = 1; i < curve.x.size(); ++i)
            if (!(curve.x[i] > curve.x[i - 1])) throw std::runtime_error(name + ": x must rise");
        if (!(curve.gain > 0.0)) throw std::runtime_error(name + ": gain must be positive");
        table.codes[code].prepare();
    }
    return table;
}

SamplerParams read_sampler(std::istream& input) {
    SamplerParams sampler;
    const std::vector<std::string> singles{"offset_v", "offset_samples", "offset_mean_v", "offset_sigma_v",
                                           "noise_v_rms", "clock_jitter_added_s_rms", "window_v"};
    KeyTally tally({"offset_v", "offset_samples", "offset_mean_v", "offset_sigma_v", "noise_v_rms",
                    "clock_jitter_added_s_rms", "window_v", "clock_delay_s", "aperture_s", "threshold_v"});
    for (const auto& record : split_pairs(read_records(input), singles)) {
        tally.take(record);
        const std::string& key = record.key;
        if (key == "offset_v") sampler.offset_v = single(record);
        else if (key == "offset_samples") {
            if (record.values.size() != 1) throw error_at(record, "needs one value");
            sampler.offset_samples = integer(record, record.values[0]);
        } else if (key == "offset_mean_v") sampler.offset_mean_v = single(record);
        else if (key == "offset_sigma_v") sampler.offset_sigma_v = single(record);
        else if (key == "noise_v_rms") sampler.noise_v_rms = single(record);
        else if (key == "clock_jitter_added_s_rms") sampler.clock_jitter_added_s_rms = single(record);
        else if (key == "window_v") sampler.window_v = single(record);
        else if (key == "clock_delay_s") {
            const auto values = exactly(record, 3);
            std::copy(values.begin(), values.end(), sampler.clock_delay_s.begin());
        } else if (key == "aperture_s") {
            const auto values = exactly(record, 3);
            std::copy(values.begin(), values.end(), sampler.aperture_s.begin());
        } else {
            const auto values = exactly(record, threshold_codes);
            std::copy(values.begin(), values.end(), sampler.threshold_v.begin());
        }
    }
    tally.require("sampler.txt");
    if (sampler.offset_v < 0.0 || sampler.noise_v_rms < 0.0 || sampler.clock_jitter_added_s_rms < 0.0 ||
        sampler.window_v < 0.0 || sampler.offset_sigma_v < 0.0)
        throw std::runtime_error("sampler.txt: offset, noise, jitter, window and sigma must not be negative");
    if (sampler.offset_samples < 1) throw std::runtime_error("sampler.txt: offset_samples must be at least 1");
    return sampler;
}

ModelParams read_params(const std::string& folder) {
    ModelParams params;
    params.folder = folder;
    const std::string base = folder + "/";
    params.corner = read_file(base + "corner.txt", read_corner);
    params.channel = read_file(base + "channel.txt", read_channel);
    for (std::size_t t = 0; t < block_temperatures.size(); ++t) {
        const std::string suffix = std::string(block_temperature_names[t]) + ".txt";
        const double temp = block_temperatures[t];
        params.frontend[t] = read_file(base + "frontend_" + suffix, [temp](std::istream& input) { return read_frontend(input, temp); });
        params.compression[t] =
            read_file(base + "compression_" + suffix, [temp](std::istream& input) { return read_compression(input, temp); });
        params.stage1_compression[t] = read_file(base + "stage1_compression_" + suffix,
                                                 [temp](std::istream& input) { return read_compression(input, temp); });
    }
    params.sampler = read_file(base + "sampler.txt", read_sampler);
    return params;
}

}  // namespace quillane
