#include <sstream>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "text_files.hpp"

namespace {

const std::string eye_text =
    "# slicer input\n"
    "ui 62.5e-12\n"
    "first_bit_time 1e-9\n"
    "scan 0 2e-10\n"
    "window 1.1e-9 1.9e-9\n"
    "bits 0110\n"
    "start 0\n"
    "step 1e-12\n"
    "values\n"
    "0.1\n-0.2\n3e-3\n";

void eye_file() {
    std::istringstream input(eye_text);
    const auto file = quillane::read_eye(input);
    CHECK_NEAR(file.settings.ui, 62.5e-12, 1e-20);
    CHECK_NEAR(file.settings.first_bit_time, 1e-9, 1e-20);
    CHECK_NEAR(file.settings.scan_to, 2e-10, 1e-20);
    CHECK_NEAR(file.settings.window_from, 1.1e-9, 1e-20);
    CHECK(file.bits.size() == 4 && file.bits[0] == 0 && file.bits[1] == 1);
    CHECK(file.waveform.values.size() == 3);
    CHECK_NEAR(file.waveform.values[1], -0.2, 1e-15);
}

void garbled_eye_files() {
    auto fails = [](std::string text) {
        std::istringstream input(text);
        CHECK_THROWS(quillane::read_eye(input));
    };
    std::string text = eye_text;
    fails(text.replace(text.find("-0.2"), 4, "-0.2x"));
    text = eye_text;
    fails(text.replace(text.find("-0.2"), 4, "nan"));
    text = eye_text;
    fails(text.replace(text.find("ui 62.5e-12\n"), 12, ""));
    text = eye_text;
    fails(text.replace(text.find("bits 0110"), 9, "bits 01a0"));
    text = eye_text;
    fails(text.replace(text.find("step"), 4, "stop"));
    fails(eye_text + "0.1 0.2\n");
    fails(eye_text.substr(0, eye_text.find("values")));
    fails("");
}

void stream_files() {
    std::string text = "order";
    for (int p = 0; p < 16; ++p) text += " " + std::to_string(p);
    text += "\n";
    for (int j = 0; j < 16; ++j) text += "stream " + std::to_string(j) + " 01101001\n";

    std::istringstream good(text);
    const auto set = quillane::read_streams(good);
    CHECK(set.streams.size() == 16 && set.streams[15].size() == 8);

    auto fails = [](std::string bad) {
        std::istringstream input(bad);
        CHECK_THROWS(quillane::read_streams(input));
    };
    fails(text.substr(0, text.rfind("stream 15")));
    fails(text + "stream 3 0101\n");
    std::string garbled = text;
    fails(garbled.replace(garbled.find("stream 7 0110"), 13, "stream 7 0x10"));
    fails(text.substr(text.find('\n') + 1));
    fails(text + "extra 0 1\n");
}

void missing_files() {
    CHECK_THROWS(quillane::read_eye_file("/nonexistent/eye.txt"));
    CHECK_THROWS(quillane::read_streams_file("/nonexistent/streams.txt"));
}

}  // namespace

int main() {
    eye_file();
    garbled_eye_files();
    stream_files();
    missing_files();
    return finish("test_text_files");
}
