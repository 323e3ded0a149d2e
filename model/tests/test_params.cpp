#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "check.hpp"
#include "params.hpp"

namespace {

std::string folder;

std::string slurp(const std::string& name) {
    std::ifstream input(folder + "/" + name);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

// The text with the first line that starts with `key` replaced (or removed when empty)
std::string with_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream input(text);
    std::string result, current;
    bool done = false;
    while (std::getline(input, current)) {
        if (!done && current.rfind(key, 0) == 0) {
            done = true;
            if (!line.empty()) result += line + "\n";
            continue;
        }
        result += current + "\n";
    }
    if (!done) throw std::runtime_error("test text lacks " + key);
    return result;
}

template <typename Reader>
void fails(const std::string& text, Reader reader) {
    std::istringstream input(text);
    CHECK_THROWS(reader(input));
}

void whole_set() {
    const auto params = quillane::read_params(folder);
    CHECK(params.corner.corner == "typical");
    CHECK_NEAR(params.corner.vcc, 2.5, 1e-12);
    CHECK(params.channel.temps.size() == 12);
    CHECK_NEAR(params.channel.temps.front(), -25.0, 0.0);
    CHECK_NEAR(params.channel.temps.back(), 85.0, 0.0);
    CHECK(params.channel.pulses[3].size() == 44u * 32u);
    CHECK(params.frontend[2].codes[15].size() == 129);
    CHECK_NEAR(params.frontend[0].temp_c, -25.0, 0.0);
    CHECK(params.compression[1].codes[4].x.size() == 81);
    CHECK(params.stage1_compression[2].codes[15].x.size() == 2);
    CHECK_NEAR(params.stage1_compression[0].codes[4].at(0.3), 0.3, 1e-12);
    CHECK_NEAR(params.sampler.offset_v, 0.004, 1e-15);
    CHECK_NEAR(params.sampler.threshold_v[63], 0.39375, 1e-12);
    CHECK_NEAR(params.sampler.aperture_s[2], 7e-12, 1e-24);
}

void corner_files() {
    const std::string text = slurp("corner.txt");
    auto reader = [](std::istream& input) { return quillane::read_corner(input); };
    std::istringstream good(text);
    CHECK(quillane::read_corner(good).corner == "typical");
    fails(with_line(text, "vcc", "vcc 2.5x  vdd 1.2"), reader);
    fails(with_line(text, "vcc", ""), reader);
    fails(with_line(text, "corner", "corner nokit"), reader);
    fails(text + "temp_c 30\n", reader);
    fails(text + "swing 0.8\n", reader);
    fails("", reader);
}

void channel_files() {
    const std::string text = slurp("channel.txt");
    auto reader = [](std::istream& input) { return quillane::read_channel(input); };
    fails(with_line(text, "step_s", "step_s 3.90625e-12"), reader);
    fails(with_line(text, "pulse 25", "pulse 25 0.1 nan 0.2"), reader);
    fails(with_line(text, "pulse 25", "pulse 25 0.1 1e400 0.2"), reader);
    fails(with_line(text, "pulse 85", ""), reader);
    fails(with_line(text, "temps_c", "temps_c -25 -15 -5 5 15 25 35 45 55 65 75"), reader);
    fails(text + "pulse 35 0.1 0.2\n", reader);
    fails(with_line(text, "temps_c", ""), reader);
}

void frontend_files() {
    const std::string text = slurp("frontend_25.txt");
    auto reader = [](std::istream& input) { return quillane::read_frontend(input, 25.0); };
    auto cold = [](std::istream& input) { return quillane::read_frontend(input, -25.0); };
    std::istringstream good(text);
    CHECK(quillane::read_frontend(good, 25.0).codes[7].size() == 129);
    fails(text, cold);
    fails(with_line(text, "df_hz", "df_hz 125e6"), reader);
    fails(with_line(text, "points", "points 2000"), reader);
    fails(with_line(text, "code 15", ""), reader);
    fails(with_line(text, "code 3", "code 3 1 0 0.5"), reader);
    fails(text + "code 3" + std::string(" 0.5") + "\n", reader);
    std::string renumbered = text;
    fails(renumbered.replace(renumbered.find("code 15 "), 8, "code 16 "), reader);
}

void compression_files() {
    const std::string text = slurp("compression_85.txt");
    auto reader = [](std::istream& input) { return quillane::read_compression(input, 85.0); };
    fails(with_line(text, "code 2 x", "code 2 x 0.1 0.0 0.2"), reader);
    fails(with_line(text, "code 2 y", "code 2 y 0.1 0.2"), reader);
    fails(with_line(text, "code 9 gain", ""), reader);
    fails(with_line(text, "code 9 gain", "code 9 slope 1.0"), reader);
    fails(with_line(text, "code 9 gain", "code 9 gain -0.5"), reader);
    fails(with_line(text, "temp_c", "temp_c 25"), reader);
}

void sampler_files() {
    const std::string text = slurp("sampler.txt");
    auto reader = [](std::istream& input) { return quillane::read_sampler(input); };
    std::string short_dac = "threshold_v";
    for (int code = 0; code < 63; ++code) short_dac += " 0.01";
    fails(with_line(text, "threshold_v", short_dac), reader);
    fails(with_line(text, "window_v", ""), reader);
    fails(with_line(text, "noise_v_rms", "noise_v_rms -1e-3"), reader);
    fails(with_line(text, "aperture_s", "aperture_s 6e-12 7e-12"), reader);
    fails(with_line(text, "offset_samples", "offset_samples 16.5"), reader);
    fails(text + "offset_v 0.004\n", reader);
}

void missing_files() {
    CHECK_THROWS(quillane::read_params("/nonexistent/params"));
    CHECK_THROWS(quillane::read_params(folder + "/../garbled"));

    // A set without one first-stage compression file
    namespace fs = std::filesystem;
    const fs::path partial = fs::temp_directory_path() / "quillane_test_params_partial";
    fs::remove_all(partial);
    fs::copy(folder, partial);
    CHECK(quillane::read_params(partial.string()).stage1_compression[1].codes[0].x.size() == 2);
    fs::remove(partial / "stage1_compression_m25.txt");
    CHECK_THROWS(quillane::read_params(partial.string()));
    fs::remove_all(partial);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_params FOLDER\n");
        return 2;
    }
    folder = argv[1];
    whole_set();
    corner_files();
    channel_files();
    frontend_files();
    compression_files();
    sampler_files();
    missing_files();
    return finish("test_params");
}
