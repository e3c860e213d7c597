#include <doctest/doctest.h>

#include <algorithm>
#include <set>
#include <sstream>

#include "support.hpp"
#include "write/layout.hpp"

using namespace rasinel;

TEST_CASE("lengths print in microns without trailing zeros") {
    CHECK(microns(0) == "0");
    CHECK(microns(3780) == "3.78");
    CHECK(microns(-220) == "-0.22");
    CHECK(microns(105) == "0.105");
    CHECK(microns(13920) == "13.92");
}

TEST_CASE("the LEF abstract carries size, site and pins") {
    Stick stick = read_stick(case_path("buffer.stick"), kit_tech());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    std::string lef = lef_text(assemble(stick, placement, routing));
    CHECK(lef.find("SIZE 2.4 BY 3.78 ;") != std::string::npos);
    CHECK(lef.find("SITE CoreSite ;") != std::string::npos);
    CHECK(lef.find("PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;") != std::string::npos);
    CHECK(lef.find("PIN Y\n    DIRECTION OUTPUT ;") != std::string::npos);
}

TEST_CASE("the stream starts with the GDSII header and ends with ENDLIB") {
    Stick stick = read_stick(case_path("buffer.stick"), kit_tech());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    std::string gds = gds_stream(assemble(stick, placement, routing), kit_tech());
    REQUIRE(gds.size() > 8);
    CHECK(gds.substr(0, 6) == std::string("\x00\x06\x00\x02\x02\x58", 6));
    CHECK(gds.substr(gds.size() - 4) == std::string("\x00\x04\x04\x00", 4));
}

TEST_CASE("each merged slab of Metal1, Via1 and Metal2 is written once, a pin's Metal2 in its own PORT, every cut under OBS") {
    Stick stick = read_stick(case_path("buffer.stick"), kit_tech());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    CellLayout cell = assemble(stick, placement, routing);
    std::string lef = lef_text(cell);

    std::size_t pin = lef.find("  PIN Y\n"), end = lef.find("  END Y\n");
    REQUIRE(pin != std::string::npos);
    REQUIRE(end != std::string::npos);
    CHECK(lef.substr(pin, end - pin).find("LAYER Metal2 ;") != std::string::npos);
    CHECK(lef.substr(pin, end - pin).find("LAYER Via1 ;") == std::string::npos);

    std::size_t slabs = 0, cuts = 0;
    for (const MergedShape& shape : cell.merged) {
        if (shape.layer == "Metal1.drawing" || shape.layer == "Metal2.drawing" || shape.layer == "Via1.drawing")
            slabs += shape.slabs.size();
        if (shape.layer == "Via1.drawing") cuts += shape.slabs.size();
    }
    REQUIRE(cuts > 0);
    std::size_t obstruction = lef.find("  OBS\n");
    REQUIRE(obstruction != std::string::npos);
    CHECK(lef.find("LAYER Via1 ;") > obstruction);

    std::istringstream lines(lef);
    std::set<std::string> seen;
    std::string line, layer;
    std::size_t rects = 0;
    while (std::getline(lines, line)) {
        if (line.find("LAYER ") != std::string::npos) layer = line;
        if (line.find("RECT ") == std::string::npos) continue;
        ++rects;
        CHECK(seen.insert(layer + line).second);
    }
    CHECK(rects > 0);
    CHECK(rects == slabs);
}

TEST_CASE("free block tracks are counted at the offset with the fewest") {
    // 1,000 nm holds three tracks at offsets 0 to 2 and two at offsets 3 to 6
    CHECK(free_block_tracks({}, 1000, 420, 480, 200, 210).free == 2);
    CHECK(free_block_tracks({}, 1000, 420, 480, 200, 210).total == 2);

    // Metal2 at the left side closes the first track of offsets 0 to 5
    BlockTracks left = free_block_tracks({{0, 0, 20, 3780}}, 1000, 420, 480, 200, 210);
    CHECK(left.free == 1);
    CHECK(left.total == 2);

    // at the right side it closes the last track of every offset
    BlockTracks right = free_block_tracks({{980, 0, 1000, 3780}}, 1000, 420, 480, 200, 210);
    CHECK(right.free == 1);
    CHECK(right.total == 2);
}

TEST_CASE("a block track exactly at the Metal2 spacing is free, 5 nm closer it is not") {
    // 420 nm holds one track of each offset; the last, at 360 nm, against Metal2 310 nm to its right
    BlockTracks clear = free_block_tracks({{670, 0, 680, 3780}}, 420, 420, 480, 200, 210);
    BlockTracks close = free_block_tracks({{665, 0, 680, 3780}}, 420, 420, 480, 200, 210);
    CHECK(clear.free == 1);
    CHECK(clear.total == 1);
    CHECK(close.free == 0);
}

TEST_CASE("a differential cell's LEF is a block with its bias pin on Metal3 and every cut obstructed") {
    Stick stick = read_stick(case_path("differential_pair.stick"), kit_tech());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    CellLayout cell = assemble(stick, placement, routing);
    std::string lef = lef_text(cell);
    CHECK(lef.find("  CLASS BLOCK ;\n") != std::string::npos);
    CHECK(lef.find("SITE") == std::string::npos);

    std::size_t pin = lef.find("  PIN NBIAS\n"), end = lef.find("  END NBIAS\n");
    REQUIRE(pin != std::string::npos);
    REQUIRE(end != std::string::npos);
    CHECK(lef.substr(pin, end - pin) ==
          "  PIN NBIAS\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;\n        RECT 0 0.74 3.84 0.94 ;\n"
          "    END\n");

    // the stacks below the track are obstructions, both cuts of each among them
    std::size_t obstruction = lef.find("  OBS\n");
    REQUIRE(obstruction != std::string::npos);
    std::string obs = lef.substr(obstruction);
    for (const Shape& s : placement.fixed_metal2) {
        std::string rect = "RECT " + microns(s.rect.x0) + ' ' + microns(s.rect.y0) + ' ' + microns(s.rect.x1) + ' ' +
                           microns(s.rect.y1) + " ;";
        CHECK(obs.find(rect) != std::string::npos);
    }
    std::size_t via2 = obs.find("LAYER Via2 ;"), metal2 = obs.find("LAYER Metal2 ;");
    REQUIRE(via2 != std::string::npos);
    CHECK(metal2 < via2);
    CHECK(obs.find("LAYER Metal3 ;") == std::string::npos);
    std::size_t cuts = 0;
    for (std::size_t at = obs.find("RECT", via2); at != std::string::npos; at = obs.find("RECT", at + 1)) ++cuts;
    CHECK(cuts == 3);

    // the stream labels the track on Metal3 and draws its pin shape there
    auto label = std::find_if(cell.labels.begin(), cell.labels.end(), [](const Label& l) { return l.text == "NBIAS"; });
    REQUIRE(label != cell.labels.end());
    CHECK(label->layer == "Metal3.text");
    CHECK(label->y == 840);
    std::size_t pins = std::count_if(cell.shapes.begin(), cell.shapes.end(), [](const Shape& s) { return s.layer == "Metal3.pin"; });
    CHECK(pins == 1);
}

TEST_CASE("a GDS string of 65,530 bytes is written, one byte more is refused") {
    Stick stick = read_stick(case_path("buffer.stick"), kit_tech());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    CellLayout cell = assemble(stick, placement, routing);
    cell.name = std::string(65530, 'c');
    std::string gds = gds_stream(cell, kit_tech());
    CHECK(gds.find(std::string("\xff\xfe\x06\x06", 4) + cell.name) != std::string::npos);
    cell.name += 'c';
    CHECK_THROWS_WITH(gds_stream(cell, kit_tech()), "a GDS record of 65532 bytes is over the limit of 65530");
}
