#include "text_files.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace quillane {

double parse_number(const std::string& text) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error("not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value)) throw std::runtime_error("not a finite number: '" + text + "'");
    return value;
}

static int parse_integer(const std::string& text) {
    const double value = parse_number(text);
    if (value != std::floor(value) || std::fabs(value) > 1e9) throw std::runtime_error("not an integer: '" + text + "'");
    return static_cast<int>(value);
}

std::vector<int> parse_bits(const std::string& text) {
    std::vector<int> bits;
    for (char c : text) {
        if (c != '0' && c != '1') throw std::runtime_error(std::string("bit is not 0 or 1: '") + c + "'");
        bits.push_back(c - '0');
    }
    if (bits.empty()) throw std::runtime_error("empty bit string");
    return bits;
}

static std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    for (std::string word; stream >> word;) result.push_back(word);
    return result;
}

static std::ifstream open(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open " + path);
    return input;
}

EyeFile read_eye(std::istream& input) {
    EyeFile file;
    std::map<std::string, int> seen;
    std::string line;
    bool in_values = false;

    while (std::getline(input, line)) {
        const auto fields = words(line);
        if (fields.empty() || fields[0][0] == '#') continue;
        if (in_values) {
            if (fields.size() != 1) throw std::runtime_error("waveform line holds more than one value: " + line);
            file.waveform.values.push_back(parse_number(fields[0]));
            continue;
        }

        const std::string& key = fields[0];
        auto needs = [&](std::size_t count) {
            if (fields.size() != count + 1) throw std::runtime_error("key " + key + " needs " + std::to_string(count) + " values");
        };
        if (key == "ui") {
            needs(1);
            file.settings.ui = parse_number(fields[1]);
        } else if (key == "first_bit_time") {
            needs(1);
            file.settings.first_bit_time = parse_number(fields[1]);
        } else if (key == "scan") {
            needs(2);
            file.settings.scan_from = parse_number(fields[1]);
            file.settings.scan_to = parse_number(fields[2]);
        } else if (key == "scan_step") {
            needs(1);
            file.settings.scan_step = parse_number(fields[1]);
        } else if (key == "window") {
            needs(2);
            file.settings.window_from = parse_number(fields[1]);
            file.settings.window_to = parse_number(fields[2]);
        } else if (key == "bits") {
            needs(1);
            file.bits = parse_bits(fields[1]);
        } else if (key == "start") {
            needs(1);
            file.waveform.start = parse_number(fields[1]);
        } else if (key == "step") {
            needs(1);
            file.waveform.step = parse_number(fields[1]);
        } else if (key == "values") {
            needs(0);
            in_values = true;
        } else {
            throw std::runtime_error("unknown key: " + key);
        }
        ++seen[key];
    }

    for (const char* key : {"ui", "first_bit_time", "scan", "window", "bits", "start", "step", "values"})
        if (seen[key] != 1) throw std::runtime_error(std::string("eye file needs key ") + key + " exactly once");
    if (file.waveform.values.size() < 2) throw std::runtime_error("eye file holds fewer than two waveform values");
    if (!(file.waveform.step > 0.0)) throw std::runtime_error("waveform step must be positive");
    return file;
}

EyeFile read_eye_file(const std::string& path) {
    auto input = open(path);
    return read_eye(input);
}

StreamSet read_streams(std::istream& input) {
    StreamSet set;
    set.streams.resize(stream_count);
    std::vector<bool> have(stream_count, false);
    bool have_order = false;
    std::string line;

    while (std::getline(input, line)) {
        const auto fields = words(line);
        if (fields.empty() || fields[0][0] == '#') continue;
        const std::string& key = fields[0];
        if (key == "order" || key == "lag") {
            if (fields.size() != stream_count + 1) throw std::runtime_error(key + " needs 16 values");
            std::vector<int> values;
            for (std::size_t i = 1; i < fields.size(); ++i) values.push_back(parse_integer(fields[i]));
            if (key == "order") {
                if (have_order) throw std::runtime_error("order given twice");
                set.order = values;
                have_order = true;
            } else {
                set.lag = values;
            }
        } else if (key == "stream") {
            if (fields.size() != 3) throw std::runtime_error("stream needs a number and a bit string");
            const int number = parse_integer(fields[1]);
            if (number < 0 || number >= stream_count || have[number]) throw std::runtime_error("bad or repeated stream " + fields[1]);
            set.streams[number] = parse_bits(fields[2]);
            have[number] = true;
        } else if (key == "extra") {
            if (fields.size() != 5) throw std::runtime_error("extra needs position, lag range and a bit string");
            ExtraSequence extra;
            extra.position = parse_integer(fields[1]);
            extra.lag_from = parse_integer(fields[2]);
            extra.lag_to = parse_integer(fields[3]);
            extra.bits = parse_bits(fields[4]);
            set.extras.push_back(extra);
        } else {
            throw std::runtime_error("unknown key: " + key);
        }
    }

    if (!have_order) throw std::runtime_error("stream file has no order");
    for (int j = 0; j < stream_count; ++j)
        if (!have[j]) throw std::runtime_error("stream file lacks stream " + std::to_string(j));
    return set;
}

StreamSet read_streams_file(const std::string& path) {
    auto input = open(path);
    return read_streams(input);
}

}  // namespace quillane
