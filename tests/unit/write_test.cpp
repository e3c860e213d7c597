#include <doctest/doctest.h>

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
    Stick stick = read_stick(case_path("inverter_pair.stick"), kit_tech().grid());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    std::string lef = lef_text(assemble(stick, placement, routing));
    CHECK(lef.find("SIZE 1.92 BY 3.78 ;") != std::string::npos);
    CHECK(lef.find("SITE CoreSite ;") != std::string::npos);
    CHECK(lef.find("PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;") != std::string::npos);
    CHECK(lef.find("PIN Y\n    DIRECTION OUTPUT ;") != std::string::npos);
}

TEST_CASE("the stream starts with the GDSII header and ends with ENDLIB") {
    Stick stick = read_stick(case_path("inverter_pair.stick"), kit_tech().grid());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    std::string gds = gds_stream(assemble(stick, placement, routing), kit_tech());
    REQUIRE(gds.size() > 8);
    CHECK(gds.substr(0, 6) == std::string("\x00\x06\x00\x02\x02\x58", 6));
    CHECK(gds.substr(gds.size() - 4) == std::string("\x00\x04\x04\x00", 4));
}
