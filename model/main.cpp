// ============================================================================
// main.cpp  loopsim entry point
// ============================================================================
#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::vector<std::string> words(argv + 1, argv + argc);
    return loopsim::run_command(words, std::cout, std::cerr);
}
