// Test assertions
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

class Check {
public:
    void expect(bool ok, const std::string& what)
    {
        std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
        ok ? ++passed_ : ++failed_;
    }

    void near(double got, double want, double tolerance, const std::string& what)
    {
        bool ok = std::abs(got - want) <= tolerance;
        std::printf("%s  %s: %.6g, expected %.6g +- %.3g\n", ok ? "pass" : "FAIL", what.c_str(), got,
                    want, tolerance);
        ok ? ++passed_ : ++failed_;
    }

    template <class Action>
    void throws(Action action, const std::string& what)
    {
        try {
            action();
        } catch (const std::exception& problem) {
            std::printf("pass  %s: %s\n", what.c_str(), problem.what());
            ++passed_;
            return;
        }
        std::printf("FAIL  %s: no error\n", what.c_str());
        ++failed_;
    }

    int finish() const
    {
        std::printf("%d passed, %d failed\n", passed_, failed_);
        return failed_ == 0 ? 0 : 1;
    }

private:
    int passed_ = 0;
    int failed_ = 0;
};
