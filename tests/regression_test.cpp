#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check.hpp"
#include "generate.hpp"
#include "support.hpp"

using namespace beadline;
using namespace beadline_test;

namespace {

Layout pair(Layer layer, Coord width, Coord height, Coord gap) {
    return cell({{layer, {400, 1000, 400 + width, 1000 + height}, "A"},
                 {layer, {400 + width + gap, 1000, 400 + 2 * width + gap, 1000 + height}, "B"}});
}

Layout poly_contact_with(Shape other) {
    return cell({{Layer::polycont, {600, 2000, 770, 2170}, "G"},
                 {Layer::poly, {520, 1950, 850, 2220}, "G"},
                 {Layer::li1, {520, 2000, 850, 2170}, "G"},
                 other});
}

std::string rules(const Layout& l) {
    std::string found;
    for (auto& v : check_shapes(l, tech()))
        found += v.rule + " ";
    return found;
}

std::string violations(const Layout& l) {
    std::string found;
    for (auto& v : check_shapes(l, tech()))
        found += v.text() + "\n";
    return found;
}

}

// one nanometre past each even rule value
TEST(CheckOneNanometrePast, Li1Width169Reported) { EXPECT_NE(rules(cell({{Layer::li1, {600, 1000, 769, 1400}, "A"}})), ""); }
TEST(CheckOneNanometrePast, Met1Width139Reported) { EXPECT_NE(rules(cell({{Layer::met1, {600, 1000, 739, 1800}, "A"}})), ""); }
TEST(CheckOneNanometrePast, PolyWidth149Reported) { EXPECT_NE(rules(cell({{Layer::poly, {600, 1000, 749, 1500}, "G"}})), ""); }
TEST(CheckOneNanometrePast, DiffusionWidth149Reported) { EXPECT_NE(rules(cell({{Layer::ndiff, {600, 1000, 749, 1500}, "A"}})), ""); }
TEST(CheckOneNanometrePast, Li1Spacing169Reported) { EXPECT_NE(rules(pair(Layer::li1, 170, 400, 169)), ""); }
TEST(CheckOneNanometrePast, Met1Spacing139Reported) { EXPECT_NE(rules(pair(Layer::met1, 140, 800, 139)), ""); }
TEST(CheckOneNanometrePast, PolySpacing209Reported) { EXPECT_NE(rules(pair(Layer::poly, 150, 500, 209)), ""); }
TEST(CheckOneNanometrePast, DiffusionSpacing269Reported) { EXPECT_NE(rules(pair(Layer::ndiff, 300, 500, 269)), ""); }
TEST(CheckOneNanometrePast, PolyContactToPsdm109Reported) {
    EXPECT_NE(rules(poly_contact_with({Layer::psdm, {0, 2279, 1840, 5440}, ""})), "");
}
TEST(CheckOneNanometrePast, PolyContactToDiffusion189Reported) {
    EXPECT_NE(rules(poly_contact_with({Layer::ndiff, {500, 1400, 900, 1811}, "D"})), "");
}
TEST(CheckOneNanometrePast, NdiffToWell339Reported) {
    EXPECT_NE(rules(cell({{Layer::ndiff, {600, 1000, 900, 1500}, "A"}, {Layer::nwell, {0, 1839, 1840, 5630}, ""}})), "");
}

// routes that complete but that the shape check refuses
TEST(RouterRegression, TwoMconsOfOneNetOnAdjacentTracks) {
    RoutedCase r = route_case({2, {{"A", {3, 12}}, {"A", {1, 5}}, {"B", {3, 6}}, {"B", {1, 11}}}, {{9, "A"}}}, tech());
    ASSERT_TRUE(r.result.complete);
    EXPECT_EQ(violations(r.layout), "");
}

TEST(RouterRegression, Li1PiecesOfOneNetCloserThanLi3) {
    RoutedCase r = route_case(
        {3, {{"A", {1, 7}}, {"A", {5, 13}}, {"B", {1, 4}}, {"B", {3, 5}}, {"B", {3, 13}}, {"C", {5, 4}}, {"C", {5, 11}}, {"C", {1, 10}}}, {}},
        tech());
    ASSERT_TRUE(r.result.complete);
    EXPECT_EQ(violations(r.layout), "");
}

// pin D lies diagonal to D's n-diffusion contact, 0.06 um off in x and 0.01 um in y, which once closed into
// a sliver under li.1; the cell must route clean or be refused by the pin's name before anything is written
TEST(RouterRegression, LatchPinBesideItsContactRoutesCleanOrNamesThePin) {
    std::string slice = source_path("tests/cases/router/latch_d_pin_beside_contact.slice");
    TemporaryFolder folder;

    Outcome run = run_beadline({"-t", template_path(), "-o", folder.file("cell.mag"), slice});

    if (run.status != 0) {
        EXPECT_NE(run.err.find("pin D"), std::string::npos) << run.err;
        EXPECT_EQ(run.err.find("not routed"), std::string::npos) << run.err;
        EXPECT_TRUE(folder.entries().empty());
        return;
    }
    EXPECT_EQ(folder.entries(), std::vector<std::string>{"cell.mag"});
    Generated g = generate(slice, tech());
    ASSERT_TRUE(g.routing.complete);
    EXPECT_EQ(violations(g.layout), "");
}
