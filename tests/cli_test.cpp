#include <algorithm>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"

namespace fs = std::filesystem;
using namespace beadline_test;

namespace {

struct Expected {
    std::string file;
    int line = 0;
    std::string reason;
};

Expected expected_refusal(const std::string& file) {
    std::string text = read_text(file);
    std::string first = text.substr(0, text.find('\n'));
    std::smatch m;
    static const std::regex pattern("^# refused at line ([0-9]+): (.+)$");
    if (!std::regex_match(first, m, pattern))
        throw std::runtime_error(file + ": first line does not state the refusal");
    return {file, std::stoi(m[1]), m[2]};
}

std::vector<std::string> cases(const std::string& folder) {
    std::vector<std::string> names;
    for (auto& entry : fs::directory_iterator(source_path("tests/cases/" + folder)))
        if (entry.path().extension() == ".slice")
            names.push_back(entry.path().stem().string());
    std::sort(names.begin(), names.end());
    return names;
}

std::string case_path(const std::string& folder, const std::string& name) {
    return source_path("tests/cases/" + folder + "/" + name + ".slice");
}

}

class ReaderRefusal : public ::testing::TestWithParam<std::string> {};

TEST_P(ReaderRefusal, NamesFileLineAndReasonAndWritesNothing) {
    Expected e = expected_refusal(case_path("reader", GetParam()));
    TemporaryFolder folder;

    Outcome run = run_beadline({"-t", template_path(), "-o", folder.file("cell.mag"), e.file});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find(e.file + ":" + std::to_string(e.line) + ":"), std::string::npos) << run.err;
    EXPECT_NE(run.err.find(e.reason), std::string::npos) << run.err;
    EXPECT_TRUE(folder.entries().empty());
}

INSTANTIATE_TEST_SUITE_P(Cases, ReaderRefusal, ::testing::ValuesIn(cases("reader")),
                         [](const auto& info) { return info.param; });

TEST(ReaderRefusalCases, AtLeastTwelve) { EXPECT_GE(cases("reader").size(), 12u); }

class ReaderAccepts : public ::testing::TestWithParam<std::string> {};

TEST_P(ReaderAccepts, WritesTheCell) {
    TemporaryFolder folder;
    Outcome run = run_beadline({"-t", template_path(), "-o", folder.file("cell.mag"), case_path("fits", GetParam())});

    EXPECT_EQ(run.status, 0) << run.err;
    EXPECT_EQ(folder.entries(), std::vector<std::string>{"cell.mag"});
}

INSTANTIATE_TEST_SUITE_P(Cases, ReaderAccepts, ::testing::ValuesIn(cases("fits")),
                         [](const auto& info) { return info.param; });

TEST(Cli, MissingSliceIsRefused) {
    TemporaryFolder folder;
    std::string missing = folder.file("absent.slice");
    TemporaryFolder output;

    Outcome run = run_beadline({"-t", template_path(), "-o", output.file("cell.mag"), missing});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find(missing + ": cannot open"), std::string::npos) << run.err;
    EXPECT_TRUE(output.entries().empty());
}

TEST(Cli, MissingTemplateIsRefused) {
    TemporaryFolder folder;
    std::string missing = folder.file("absent.toml");

    Outcome run = run_beadline({"-t", missing, "-o", folder.file("cell.mag"), source_path("cells/inv_1/inv_1.slice")});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find(missing + ": cannot open"), std::string::npos) << run.err;
    EXPECT_TRUE(folder.entries().empty());
}

TEST(Cli, GarbledTemplateIsRefused) {
    TemporaryFolder inputs;
    std::string broken = inputs.file("broken.toml");
    write_text(broken, "[row]\nheight = 5.44\nsite = [0.46\n");
    TemporaryFolder folder;

    Outcome run = run_beadline({"-t", broken, "-o", folder.file("cell.mag"), source_path("cells/inv_1/inv_1.slice")});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find(broken + ":"), std::string::npos) << run.err;
    EXPECT_NE(run.err.find("unreadable TOML"), std::string::npos) << run.err;
    EXPECT_TRUE(folder.entries().empty());
}

TEST(Cli, TemplateRuleThatIsNotANumberIsRefused) {
    TemporaryFolder inputs;
    std::string text = template_with("\"li.3\" = 0.17", "\"li.3\" = \"0.17\"");
    std::string file = inputs.file("template.toml");
    write_text(file, text);
    int line = static_cast<int>(std::count(text.begin(), text.begin() + text.find("\"li.3\""), '\n')) + 1;
    TemporaryFolder folder;

    Outcome run = run_beadline({"-t", file, "-o", folder.file("cell.mag"), source_path("cells/inv_1/inv_1.slice")});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find(file + ":" + std::to_string(line) + ": rule li.3 is not a positive number"), std::string::npos)
        << run.err;
    EXPECT_TRUE(folder.entries().empty());
}

// the router keeps no area rule, so a larger li.6 leaves a routed cell that only the shape check refuses
TEST(Cli, ShapeFaultIsNamedAndNothingWritten) {
    TemporaryFolder inputs;
    std::string file = inputs.file("template.toml");
    write_text(file, template_with("\"li.6\" = 0.0561", "\"li.6\" = 0.2"));
    TemporaryFolder folder;

    Outcome run = run_beadline({"-t", file, "-o", folder.file("cell.mag"), source_path("cells/inv_1/inv_1.slice")});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find("li.6 at ("), std::string::npos) << run.err;
    EXPECT_NE(run.err.find(") um: li1 piece of"), std::string::npos) << run.err;
    EXPECT_TRUE(folder.entries().empty());
}

TEST(Cli, OpenNetIsNamedAndNothingWritten) {
    std::string slice = case_path("router", "latch_nine_sites_open");
    TemporaryFolder folder;

    Outcome run = run_beadline({"-t", template_path(), "-o", folder.file("cell.mag"), slice});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find(slice + ": not routed"), std::string::npos) << run.err;
    EXPECT_NE(run.err.find("open nets: D G GB\n"), std::string::npos) << run.err;
    for (const char* net : {"D", "G", "GB"})
        EXPECT_NE(run.err.find(slice + ": open net " + net + " is held by "), std::string::npos) << run.err;
    EXPECT_NE(run.err.find("open net G is held by X at (2.070, 2.210) um"), std::string::npos) << run.err;
    EXPECT_TRUE(folder.entries().empty());
}

TEST(Cli, HelpExitsZero) {
    Outcome run = run_beadline({"--help"});

    EXPECT_EQ(run.status, 0);
    EXPECT_NE(run.out.find("usage: beadline"), std::string::npos);
}

TEST(Cli, UnknownOptionExitsNonZero) {
    TemporaryFolder folder;
    Outcome run = run_beadline({"--frobnicate", "-o", folder.file("cell.mag"), source_path("cells/inv_1/inv_1.slice")});

    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.err.find("unknown option --frobnicate"), std::string::npos) << run.err;
    EXPECT_TRUE(folder.entries().empty());
}
