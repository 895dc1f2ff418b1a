#include <string>

#include <gtest/gtest.h>

#include "check.hpp"
#include "generate.hpp"
#include "support.hpp"

using namespace beadline;
using namespace beadline_test;

namespace {

void expect_same_bytes_twice(const std::string& slice) {
    TemporaryFolder folder;
    std::string first = folder.file("first.mag"), second = folder.file("second.mag");

    Outcome one = run_beadline({"-t", template_path(), "-o", first, slice});
    Outcome two = run_beadline({"-t", template_path(), "-o", second, slice});

    ASSERT_EQ(one.status, 0) << one.err;
    ASSERT_EQ(two.status, 0) << two.err;
    std::string a = read_text(first), b = read_text(second);
    EXPECT_FALSE(a.empty());
    EXPECT_TRUE(a == b) << slice << " gave two different .mag files";
}

void expect_clean(const std::string& slice) {
    Generated g = generate(slice, tech());
    ASSERT_TRUE(g.routing.complete);
    std::string found;
    for (auto& v : check_shapes(g.layout, tech()))
        found += v.text() + "\n";
    EXPECT_EQ(found, "");
}

}

TEST(Determinism, Inverter) { expect_same_bytes_twice(source_path("cells/inv_1/inv_1.slice")); }
TEST(Determinism, Tap) { expect_same_bytes_twice(source_path("cells/tap/tap.slice")); }
TEST(Determinism, Gate064) { expect_same_bytes_twice(source_path("tests/cases/fits/gate_0_64.slice")); }
TEST(Determinism, Width042) { expect_same_bytes_twice(source_path("tests/cases/fits/width_0_42.slice")); }
TEST(Determinism, Nand2FourSites) { expect_same_bytes_twice(source_path("tests/cases/fits/nand2_four_sites.slice")); }

TEST(GeneratedCell, InverterPassesShapeCheck) { expect_clean(source_path("cells/inv_1/inv_1.slice")); }
TEST(GeneratedCell, TapPassesShapeCheck) { expect_clean(source_path("cells/tap/tap.slice")); }
TEST(GeneratedCell, Nand2FourSitesPassesShapeCheck) { expect_clean(source_path("tests/cases/fits/nand2_four_sites.slice")); }
